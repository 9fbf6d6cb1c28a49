"""Clock-path device flavour bench."""

import os
import sys
from pathlib import Path

from grims import clocknet

# Flavours allowed where a gate carries the clock
CLOCK_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def clock_devices(text, cell, clock="CLK", power="VPWR", ground="VGND"):
    """(clock nets, [(instance, gate net, model)] of every transistor whose gate is a clock net).
    The clock nets are the clock port and the output of each inverter on it (grims.clocknet).
    Raises ClockNetError for a netlist it cannot read, a clock that is no port of the cell, or a
    clock with no inverter, whose local clock it then cannot name."""
    top, inverters, nets, gated = clocknet.clock_gates(text, clock, power, ground, cell)
    if clock.lower() not in (port.lower() for port in top.ports):
        raise clocknet.ClockNetError(f"subckt {top.name}: the clock {clock} is not a port")
    if not inverters:
        raise clocknet.ClockNetError(f"subckt {top.name}: no inverter has its input on {clock}")
    return nets, [(words[0], words[2], words[5]) for words in gated]


def other_flavour(found):
    """The devices of FOUND whose model is none of CLOCK_MODELS."""
    return [device for device in found if device[2].lower() not in CLOCK_MODELS]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m grims.study.clockdevices CELL (reads $SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    cell = args[0]
    try:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        nets, found = clock_devices(text, cell)
    except KeyError:
        print("clock devices: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"clock devices: {cell}: {error}", file=sys.stderr)
        return 1

    # Report each clock gate, then the figure
    print(f"clock devices: {cell}: clock nets {', '.join(nets)}, {len(found)} gates")
    others = other_flavour(found)
    for instance, gate, model in found:
        mark = "other flavour" if (instance, gate, model) in others else "ok"
        print(f"clock devices: {instance} gate {gate} {model}: {mark}")
    print(f"other_flavour = {len(others)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
