"""Flip-flop deck and keeper run."""

import os
import re
from types import SimpleNamespace

import pytest
from conftest import ROOT, need

from grims import celldef
from grims.char import bisect, corners, flop, results, session, spice
from grims.char.measure import Log, MeasureError
from grims.char.waveform import lead, ramp

WAVEFORM = [[0, 0], [0.03, 0.02], [0.3, 0.2], [0.71, 0.5], [1.3, 0.8], [2.9, 1]]
SDFF = celldef.load("grims12t_sdff_1")
KEEPER = {**SDFF, "name": "grims12t_sdff_1", "netlist": "tests/cases/char/sdff_keeper.spice", "subckt": "sdff_keeper",
          "index_slew_ns": (0.0531329,), "index_load_pf": (0.00356533,), "capacitance_point": (0, 0),
          "constraint_slew_ns": (0.5,), "constrained": ("D", "CLK"),
          # the keeper's slave takes 1.7 ns to take a 1 at tt, and it needs 2 ns of setup for D falling
          "clock_to_q_ns": 4.0, "constraint_window_ns": 4.0}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop")
    cell = {**SDFF, "netlist": KEEPER["netlist"], "subckt": "sdff_keeper"}
    one = session.prepare(corners.corner("tt_025C_1v80"), [cell], WAVEFORM, folder)
    return one.plans[0], (folder / "grims12t_sdff_1.cir").read_text(), one.script.read_text()


def test_plan_counts(written):
    plan = written[0]
    assert len(plan.clock_to_q) == 49 and len(plan.leakage) == 32
    # D, SI and SE: setup and hold, rise and fall, 3 x 3, each twice (the other input at either level);
    # the clock's high and low pulses at 3 slews, storing either level.
    assert len(plan.searches) == 2 * 2 * 9 * 6 + 2 * 3 * 2
    tables = {search.table for search in plan.searches}
    assert len(tables) == 3 * 2 * 2 + 2
    # A capture is referenced by every search that ends in it: 6 sets of side levels, each storing
    # either level, at 3 clock slews.
    assert len(plan.references) == 6 * 2 * 3
    assert {search.reference for search in plan.searches} == set(plan.references)


def test_one_instance_three_sources_a_pin(written):
    _, deck, _ = written
    lines = deck.splitlines()
    assert sum(line.startswith("x") for line in lines) == 1
    assert "x0 clk d se si 0 0 vpwr vpwr q sdff_keeper" in lines
    for pin in ("clk", "d", "se", "si"):
        assert f"vf_{pin} {pin} {pin}_u pwl(0 0)" in lines and f"vd_{pin} 0 {pin}_d pwl(0 0)" in lines
    include = next(line for line in lines if line.startswith(".include")).split('"')[1]
    assert include.endswith("tests/cases/char/sdff_keeper.spice") and not include.startswith("/")


def test_control_script(written):
    plan, _, script = written
    assert script.count("\nsource ") == 1  # one deck, one set of models
    assert len(re.findall(r"(?m)^while ", script)) == len(plan.searches)
    assert script.count("\ntran ") == len(plan.trials)
    # searches and references at SEARCH_TOLERANCES, then the deck's again for whatever follows
    options = re.findall(r"(?m)^option .*$", script)
    assert options == [flop.tolerances(flop.SEARCH_TOLERANCES), flop.tolerances(flop.DECK_TOLERANCES)]
    assert script.index(options[0]) < script.index(f"* {next(iter(plan.references))}:")
    # every PWL that the script alters reads no "t -v": all values at or above 0
    for vector in re.findall(r"alter @\S+\[pwl\] = \[ ([^\]$]*) \]", script):
        assert all(float(word) >= 0 for word in vector.split())


def test_search_trial_leaves_room_for_its_window(written):
    """At either end of the window the moved edge starts after the preamble and ends before the check."""
    plan = written[0]
    for search in plan.searches:
        earliest, latest = (bisect.edge_time(search.kind, search.anchor, value) for value in search.window)
        earliest, latest = min(earliest, latest), max(earliest, latest)
        fixed = [edge for edge in search.trial.edges if edge.pin == search.moving.pin]
        starts = earliest - lead(WAVEFORM, search.moving.slew)
        assert all(edge.end(WAVEFORM) <= starts + 1e-15 for edge in fixed if edge.middle < search.anchor - 1e-15), search.about
        assert starts > 0


def test_worse_side_wins_in_either_order():
    first = {(i, j): [100e-12, 250e-12] for i in range(2) for j in range(2)}
    second = {(i, j): [250e-12, 100e-12] for i in range(2) for j in range(2)}
    for values in (first, second):
        assert [value for row in flop.worse_table(values, 2) for value in row] == pytest.approx([0.25] * 4)
    # A negative hold is worse when it is nearer zero
    assert flop.worse_table({(0, 0): [-300e-12, -120e-12]}, 1)[0] == pytest.approx([-0.12])
    assert flop.worse_table({(0, 0): [-120e-12, -300e-12]}, 1)[0] == pytest.approx([-0.12])


def test_overlapping_edges_are_refused():
    edges = [flop.Edge("CLK", 1e-9, 1e-9, True), flop.Edge("CLK", 1.5e-9, 1e-9, False)]
    with pytest.raises(ValueError, match="overlap"):
        flop.fixed_pwl(WAVEFORM, 1.8, 0, edges)


# Run the keeper at tt, one point of each kind and all 32 leakage states (about 30 s)
@pytest.fixture(scope="module")
def ran(tmp_path_factory, progress):
    need("ngspice")
    with progress("ngspice: characterising the sdff keeper at tt"):
        found, one = session.run(corners.corner("tt_025C_1v80"), [KEEPER], WAVEFORM, tmp_path_factory.mktemp("keeper"))
    return found["grims12t_sdff_1"], one


def test_one_ngspice_process_one_thread(ran):
    one = ran[1]
    assert "set num_threads=1" in (one.folder / ".spiceinit").read_text()
    steps = one.log.read_text().count("@search")
    assert len(one.plans[0].searches) <= steps < bisect.STEPS * len(one.plans[0].searches)


def test_clock_to_q(ran):
    arc = ran[0]["arcs"][0]
    assert (arc["related_pin"], arc["pin"], arc["timing_type"], arc["timing_sense"]) == ("CLK", "Q", "rising_edge", "non_unate")
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert 0 < arc[key][0][0] < KEEPER["clock_to_q_ns"] + ramp(WAVEFORM, 0.0531329), key
    assert arc["rise_energy_pj"][0][0] > 0 and arc["fall_energy_pj"][0][0] > 0


def test_constraints(ran):
    found = {(c["pin"], c["timing_type"]): c for c in ran[0]["constraints"]}
    window = KEEPER["constraint_window_ns"]
    setup, hold = found["D", "setup_rising"], found["D", "hold_rising"]
    for edge in ("rise_constraint", "fall_constraint"):
        # inside the window, and the data must be steady for a while about the clock
        assert -window < setup[edge][0][0] < window and -window < hold[edge][0][0] < window
        assert setup[edge][0][0] + hold[edge][0][0] > 0
    pulse = found["CLK", "min_pulse_width"]
    assert 0 < pulse["rise_constraint"][0] < 2 * window and 0 < pulse["fall_constraint"][0] < 2 * window


def test_pins_and_leakage(ran):
    pins, leakage = ran[0]["pins"], ran[0]["leakage"]
    for pin in ("CLK", "D", "SE", "SI"):
        for key in ("rise_capacitance_pf", "fall_capacitance_pf", "capacitance_pf"):
            assert 0.0005 < pins[pin][key] < 0.01, (pin, key)
    assert pins["CLK"]["clock"] is True and len(pins["CLK"]["internal_energy"]["rise_energy_pj"]) == 1
    assert [entry["when"] for entry in leakage] == [when for when, _ in SDFF["leakage"]]
    assert all(0 < entry["power_nw"] < 1 for entry in leakage)


def test_a_search_that_never_fails_is_an_error_naming_its_point(ran):
    """The log of the run, with one search's steps all passing: the reader names it, gives no number."""
    _, one = ran
    plan, text = one.plans[0], one.log.read_text()
    search = next(s for s in plan.searches if s.table == ("D", "setup_rising", "fall_constraint"))
    assert search.guess is None
    _, tried = bisect.walk(lambda index: True)
    forged = forge(text, search.name, [(bisect.point(*search.window, index), 1) for index, _ in tried])
    with pytest.raises(MeasureError, match=r"setup_rising fall_constraint of D at \(0, 0\) .*never fails inside its window"):
        flop.read(plan, Log(forged), forged)


def forge(text, name, steps):
    """The log with a search's @search lines replaced by these (middle, verdict) steps."""
    lines = [line for line in text.splitlines() if not line.startswith(f"@search {name} ")]
    at = next(n for n, line in enumerate(text.splitlines()) if line.startswith(f"@search {name} "))
    return "\n".join([*lines[:at], *(f"@search {name} {middle:.6g} {int(passed)}" for middle, passed in steps), *lines[at:]]) + "\n"


def test_a_garbled_search_log_is_an_error_naming_its_dependents(ran):
    """A search whose steps break the rule fails, and so does every search whose guess reads it."""
    _, one = ran
    plan, text = one.plans[0], one.log.read_text()
    logged = flop.searched(text)
    search = next(s for s in plan.searches if s.guess is None)
    dependents = [s.name for s in plan.searches if s.guess and search.name in dict(map(reversed, s.guess.terms))]
    assert dependents
    steps = logged[search.name]
    moved = [(steps[0][0] + 1e-11, steps[0][1]), *steps[1:]]
    for bad in (moved, steps[:-1], [*steps, steps[-1]], []):
        forged = forge(text, search.name, bad) if bad else "\n".join(line for line in text.splitlines()
                                                                      if not line.startswith(f"@search {search.name} "))
        with pytest.raises(MeasureError) as error:
            flop.read(plan, Log(forged), forged)
        assert f"({search.name}:" in str(error.value)
        assert all(f"no prediction, since {search.name} gave no grid index" in str(error.value) for _ in dependents)


def test_guesses_come_from_earlier_searches(written):
    """Inside a 3 x 3 table a plane, on its edges the twin or the neighbour, a full bisection only at
    the first point of a series without a twin."""
    plan = written[0]
    names = [search.name for search in plan.searches]
    kinds = {}
    for at, search in enumerate(plan.searches):
        if search.guess is None:
            assert search.point == (0, 0), search.about
            continue
        assert all(source in names[:at] for _, source in search.guess.terms), search.about
        kind = {v: k for k, v in flop.FIRST_STEPS.items()}[search.guess.first]
        kinds[kind] = kinds.get(kind, 0) + 1
        if search.point[0] and search.point[1]:
            assert kind == "plane" and [weight for weight, _ in search.guess.terms] == [1, 1, -1]
    # The first series of each timing type and edge has no twin: D's setup and hold, rise and fall,
    # and the clock's high and low pulses storing 1
    assert len(plan.searches) - sum(kinds.values()) == 4 + 2
    assert kinds["plane"] == 24 * 4

def test_full_results_validate():
    """The schema takes a full flop entry (tests/cases/liberty/results_sdff_tt.json) and refuses a
    missing constraint."""
    content = results.load(ROOT / "tests/cases/liberty/results_sdff_tt.json")
    cell = content["cells"]["grims12t_sdff_1"]
    cell["constraints"] = [c for c in cell["constraints"] if c["timing_type"] != "min_pulse_width"]
    with pytest.raises(results.ResultsError, match="constraints lack"):
        results.validate(content)


# ---- the scan-enable flop's plan -------------------------------------------

SEDFF = celldef.load("grims12t_sedff_1")


@pytest.fixture(scope="module")
def enable_plan(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sedff")
    cell = {**SEDFF, "netlist": KEEPER["netlist"], "subckt": "sdff_keeper"}
    return flop.plan(cell, corners.corner("tt_025C_1v80"), WAVEFORM, "c0")


def levels_at(trial, time):
    """Each input's level at a time, from the trial's start levels and fixed edges."""
    levels = dict(trial.start)
    for edge in sorted(trial.edges, key=lambda edge: edge.middle):
        if edge.middle <= time:
            levels[edge.pin] = int(edge.rising)
    return levels


def test_next_state_reads_the_stored_output():
    assert flop.next_state(SEDFF, {"D": 1, "DE": 0, "SE": 0, "SI": 0, "Q": 0}) == 0
    assert flop.next_state(SEDFF, {"D": 1, "DE": 1, "SE": 0, "SI": 0}) == 1
    assert flop.next_state(SEDFF, {"D": 0, "DE": 0, "SE": 1, "SI": 1}) == 1
    with pytest.raises(ValueError, match="depends on the stored Q"):
        flop.next_state(SEDFF, {"D": 1, "DE": 0, "SE": 0, "SI": 0})
    # the scan flop's expression gives its mux
    assert flop.next_state(SDFF, {"D": 1, "SE": 1, "SI": 0}) == 0 and flop.next_state(SDFF, {"D": 1, "SE": 0, "SI": 0}) == 1


def test_enable_plan_counts(enable_plan):
    plan = enable_plan
    assert len(plan.clock_to_q) == 49 and len(plan.leakage) == 64
    # D, SI and SE with two sets of side levels, DE with four (SI at either level), setup and hold,
    # rise and fall, 3 x 3
    assert len(plan.searches) == (3 * 2 + 4) * 2 * 2 * 9 + 2 * 3 * 2
    de_sides = {search.side for search in plan.searches if search.table[0] == "DE"}
    assert {dict(side)["SI"] for side in de_sides} == {0, 1} and len(de_sides) == 4
    assert len({search.table for search in plan.searches}) == 4 * 2 * 2 + 2


def test_de_is_high_in_clock_to_q_and_set_in_leakage(enable_plan):
    assert all(trial.start["DE"] == 1 and not any(edge.pin == "DE" for edge in trial.edges) for trial in enable_plan.clock_to_q)
    for trial in enable_plan.leakage:
        settled = levels_at(trial, trial.windows["a"][0])
        assert {pin: settled[pin] for pin in ("CLK", "D", "DE", "SE", "SI")} == \
            {pin: trial.state[pin] for pin in ("CLK", "D", "DE", "SE", "SI")}, trial.about
        # the preamble's clock rise stores Q through D with DE high
        rise = next(edge for edge in trial.edges if edge.pin == "CLK")
        at_clock = levels_at(trial, rise.middle)
        assert flop.next_state(SEDFF, {**at_clock, "Q": 1 - trial.state["Q"]}) == trial.state["Q"], trial.about


def test_de_capacitance_edges(enable_plan):
    trial = enable_plan.capacitance
    assert {"de_rise", "de_fall"} <= set(trial.windows)
    for what, rising in (("de_fall", 0), ("de_rise", 1)):
        start, end = trial.windows[what]
        (edge,) = [edge for edge in trial.edges if start <= edge.middle <= end]
        assert (edge.pin, int(edge.rising)) == ("DE", rising)
        # Q is stored at 1 and D is 0, so either DE edge switches the enable's mux
        assert {key: levels_at(trial, start)[key] for key in ("SE", "D")} == {"SE": 0, "D": 0}


def test_no_edge_rule_on_exactly_the_two_tables(enable_plan):
    held = {search.table for search in enable_plan.searches if search.rule == "no_edge"}
    assert held == {("DE", "setup_rising", "fall_constraint"), ("DE", "hold_rising", "rise_constraint")}
    names = {search.reference for search in enable_plan.searches if search.rule == "no_edge"}
    assert names == {flop.no_reference("c0")} and not names & set(enable_plan.references)


def test_each_search_stores_the_q_it_needs(enable_plan):
    """At the preamble's clock edge the inputs store the search's old Q whatever Q held before; at the
    capture the constrained pin alone differs between a pass and a fail, and DE's sides have D != Q."""
    for search in enable_plan.searches:
        if search.kind not in ("setup", "hold"):
            continue
        trial = search.trial
        first = min(edge.middle for edge in trial.edges if edge.pin == "CLK")
        loaded = levels_at(trial, first)
        stored = {flop.next_state(SEDFF, {**loaded, "Q": held}) for held in (0, 1)}
        assert len(stored) == 1, search.about
        stored = stored.pop()
        capture = levels_at(trial, search.anchor - 1e-15)
        moved = search.moving.pin
        passing = {**capture, moved: int(search.moving.rising) if search.kind == "setup" else capture[moved]}
        assert flop.next_state(SEDFF, {**passing, "Q": stored}) == search.level, search.about
        assert (search.level == stored) == (search.rule == "no_edge"), search.about
        if moved == "DE":
            assert capture["SE"] == 0 and capture["D"] != stored, search.about
        end = search.anchor + flop.cycle(SEDFF) if search.rule == "no_edge" else search.anchor
        assert trial.stop > end, search.about


def test_held_span_is_one_cycle(enable_plan):
    search = next(search for search in enable_plan.searches if search.rule == "no_edge")
    start, end = flop.held_span(enable_plan, search)
    assert end - search.anchor == pytest.approx(2 * SEDFF["clock_to_q_ns"] * 1e-9)
    assert start == pytest.approx(search.anchor - lead(WAVEFORM, search.clock_slew))
    lines = flop.verdict_lines(enable_plan, search)
    assert any(" MIN v(q) " in line or " MAX v(q) " in line for line in lines)
    assert any(" FIND v(q) AT=" in line for line in lines) and lines[-1].strip().startswith("echo @held ")


# ---- the no-edge rule on behavioural outputs (tests/cases/char/no_edge_q.cir) -----

NO_EDGE = ROOT / "tests/cases/char/no_edge_q.cir"
ANCHOR = 1e-9
# node: (held level, passes)
HELD = {"q_over": (1, False), "q_under": (1, True), "q_low_over": (0, False), "q_low_under": (0, True),
        "q_half": (1, False), "q_early": (1, True)}
EXTREMES = {"q_over": 1.611, "q_under": 1.629, "q_low_over": 0.189, "q_low_under": 0.171, "q_half": 0.0, "q_early": 1.8}


def held_case(output, level):
    cell = {"name": "behavioural", "flop": {"output": output}, "clock_to_q_ns": 1.5}
    plan = SimpleNamespace(cell=cell, corner=corners.corner("tt_025C_1v80"), points=WAVEFORM)
    search = SimpleNamespace(name=f"h_{output}", rule="no_edge", level=level, anchor=ANCHOR, clock_slew=0.05e-9)
    return plan, search


def run_held(folder, stop):
    """One transient to `stop` over the behavioural outputs, each judged as one no-edge step after a
    step that passed; returns the log."""
    lines = [f"* no-edge verdicts on {NO_EDGE.name}", f'.include "{os.path.relpath(NO_EDGE, folder)}"', ".control"]
    lines += [f"let h_{output}_ok = 1" for output in HELD]
    lines.append(f"tran 10p {stop:g} 0 10p")
    for output, (level, _) in HELD.items():
        plan, search = held_case(output, level)
        lines += [*flop.verdict_lines(plan, search), f"echo @search {search.name} 0 $&{search.name}_ok"]
    (folder / "held.cir").write_text("\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
    return spice.run(folder / "held.cir", folder)


def test_no_edge_verdicts(tmp_path, progress):
    need("ngspice")
    with progress("ngspice: no-edge verdicts on behavioural outputs"):
        text = run_held(tmp_path, 5e-9)
    verdicts, holding = flop.searched(text), flop.held(text)
    for output, (level, passes) in HELD.items():
        name = f"h_{output}"
        assert verdicts[name] == [(0.0, passes)], output
        (extreme, end), = holding[name]
        assert end == pytest.approx(0.0 if output == "q_half" else level * 1.8, abs=1e-6), output
        assert extreme == pytest.approx(EXTREMES[output], abs=1e-6), output
        plan, search = held_case(output, level)
        flop.check_steps(output, search, Log(text), verdicts[name], holding[name])


def test_a_missing_measure_raises_though_the_step_reads_as_passed(tmp_path, progress):
    """A run that ends before the cycle does: the end level's FIND fails, ngspice keeps the step before's
    verdict (a pass), and the reader refuses it."""
    need("ngspice")
    with progress("ngspice: no-edge verdicts on a run cut short"):
        text = run_held(tmp_path, 3e-9)
    verdicts = flop.searched(text)
    assert verdicts["h_q_under"] == [(0.0, True)]  # stale
    with pytest.raises(MeasureError, match="cannot read the no-edge line"):
        flop.held(text)
    plan, search = held_case("q_under", 1)
    with pytest.raises(MeasureError, match="measures h_q_under_qh failed"):
        flop.check_steps("q_under", search, Log(text), verdicts["h_q_under"], [(1.79, 1.8)])


@pytest.mark.parametrize("line", ["@held c0s1 1.79", "@held c0s1 1.79 nan", "@held c0s1 1.79 1.8V", "@held c0s1 x 1.8"])
def test_garbled_no_edge_line_raises(line):
    with pytest.raises(MeasureError, match="cannot read the no-edge line"):
        flop.held(f"@held c0s0 1.79 1.8\n{line}\n")


@pytest.mark.parametrize("line", ["@search c0s1 1e-10", "@search c0s1 1e-10 2", "@search c0s1 nan 1",
                                  "@search c0s1 1e-10 yes", "@search c0s1 1e-10 1 1"])
def test_garbled_search_line_raises(line):
    with pytest.raises(MeasureError, match="cannot read the search line"):
        flop.searched(f"@search c0s0 1e-10 1\n{line}\n")


def test_search_lines_read_in_order():
    text = "@search C0S0 1e-10 1\nother\n@search c0s0 5e-11 0\n@search c0s1 -2e-10 1\n"
    assert flop.searched(text) == {"c0s0": [(1e-10, True), (5e-11, False)], "c0s1": [(-2e-10, True)]}


def test_no_edge_search_without_its_levels_raises():
    search = SimpleNamespace(name="c0s1", rule="no_edge")
    steps = [(0.0, True)] * bisect.STEPS
    with pytest.raises(MeasureError, match="11 steps with Q's extreme and end level, 12 steps"):
        flop.check_steps("DE", search, Log(""), steps, [(1.79, 1.8)] * (bisect.STEPS - 1))
    flop.check_steps("DE", search, Log(""), steps, [(1.79, 1.8)] * bisect.STEPS)
