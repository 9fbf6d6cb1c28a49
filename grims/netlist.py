"""SPICE netlist and xschem symbol readers."""

import re
from pathlib import Path

# R2: below this finger width (um) an nfet is sky130_fd_pr__special_nfet_01v8.
NFET_01V8_MIN_W_UM = 0.42
NFET_01V8_MODEL = "sky130_fd_pr__nfet_01v8"

# One SPICE token: runs of plain characters and quoted or braced groups.
_TOKEN = re.compile(r"""(?:[^\s'"{}]+|'[^']*'|"[^"]*"|\{[^{}]*\})+""")
# SPICE number with an optional scale suffix (case-insensitive, meg before m).
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def _read_text(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError as err:
        raise ValueError(f"{path}: not UTF-8 text ({err})") from None
    if "\0" in text:
        raise ValueError(f"{path}: binary data (NUL byte)")
    return text


def _tokens(stmt, where):
    """Split one statement into tokens; quotes and braces stay whole."""
    tokens = _TOKEN.findall(stmt)
    if re.sub(r"\s", "", "".join(tokens)) != re.sub(r"\s", "", stmt):
        raise ValueError(f"{where}: unbalanced quote or brace in: {stmt}")
    return tokens


def spice_statements(path):
    """(line number, statement) for each SPICE statement of the file at PATH."""
    return text_statements(_read_text(path), path)


def text_statements(text, path="netlist", required=True):
    """(line number, statement) for each SPICE statement of TEXT: comments and blank lines
    dropped, '+' continuation lines joined, inline ' $ ' and ';' comments cut. PATH names
    the text in errors. A text with no statement is an error when REQUIRED; a caller that
    looks for a .subckt passes False and refuses the text itself."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]\s|\s[$;]$", line, maxsplit=1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ValueError(f"{path}:{number}: continuation line with no statement before it")
            first, text = statements[-1]
            statements[-1] = (first, text + " " + stripped[1:].strip())
            continue
        if not (stripped[0].isalpha() or stripped[0] == "."):
            raise ValueError(f"{path}:{number}: not a SPICE statement: {stripped[:60]}")
        statements.append((number, stripped))
    if required and not statements:
        raise ValueError(f"{path}: no SPICE statements")
    return statements


def subckt_ports(path):
    """(name, [ports]) of the first .subckt; ValueError if the first statement is not .subckt."""
    number, stmt = spice_statements(path)[0]
    tokens = _tokens(stmt, f"{path}:{number}")
    if tokens[0].lower() != ".subckt":
        raise ValueError(f"{path}:{number}: first statement is not .subckt: {stmt[:60]}")
    if len(tokens) < 2 or "=" in tokens[1]:
        raise ValueError(f"{path}:{number}: .subckt with no name")
    ports = []
    for token in tokens[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    return tokens[1], ports


def case_clashes(path):
    """[(node, port)] of every node of the first .subckt that SPICE reads as one of its ports, spelled
    otherwise: SPICE ignores case, so such a node is joined to the port."""
    _, ports = subckt_ports(path)
    by_case = {port.lower(): port for port in ports}
    found = set()
    inside = False
    for number, stmt in spice_statements(path):
        tokens = _tokens(stmt, f"{path}:{number}")
        word = tokens[0].lower()
        if word == ".subckt":
            inside = True
            continue
        if word == ".ends":
            break
        if not inside or word.startswith("."):
            continue
        for token in tokens[1:]:
            if "=" in token:
                break
            port = by_case.get(token.lower())
            if port is not None and token != port:
                found.add((token, port))
    return sorted(found)


def spice_number(text):
    """Float value of a SPICE number such as 0.36, 3.6e-07 or 0.36u."""
    match = _NUMBER.fullmatch(text.strip().strip("'\"{}"))
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SCALE[scale]


def _width_um(text):
    """Width in um: values under 1e-3 are metres (W=3.6e-07, W=0.36u), others um (W=0.36)."""
    value = spice_number(text)
    if value <= 0:
        raise ValueError(f"width not positive: {text!r}")
    return value * 1e6 if value < 1e-3 else value


def small_nfets(netlist_path, model=NFET_01V8_MODEL, min_w_um=NFET_01V8_MIN_W_UM):
    """[(instance, finger width um)] of each `model` instance narrower than min_w_um.

    Finger width is W / nf, as the kit's fet_drc checks it. X and M lines count;
    the model is the last token that is not a parameter.
    """
    found = []
    for number, stmt in spice_statements(netlist_path):
        if stmt[0].upper() not in "XM":
            continue
        where = f"{netlist_path}:{number}"
        tokens = _tokens(stmt, where)
        positional = [t for t in tokens if "=" not in t]
        if len(positional) < 3:
            raise ValueError(f"{where}: instance with no nodes or model: {stmt[:60]}")
        if positional[-1].lower() != model.lower():
            continue
        params = {}
        for token in tokens:
            if "=" in token:
                key, _, value = token.partition("=")
                if not key or not value:
                    raise ValueError(f"{where}: bad parameter {token!r}")
                params[key.lower()] = value
        if "w" not in params:
            raise ValueError(f"{where}: {model} instance with no W: {stmt[:60]}")
        try:
            nf = spice_number(params.get("nf", "1"))
            if nf < 1 or nf != int(nf):
                raise ValueError(f"nf not a whole number >= 1: {params['nf']!r}")
            width = _width_um(params["w"]) / nf
        except ValueError as err:
            raise ValueError(f"{where}: {err}") from None
        if width < min_w_um - 1e-9:
            found.append((tokens[0], round(width, 6)))
    return found


def _brace_string(text, start, where):
    """(content, index after it) of the {...} string opening at or after start.

    Backslash escapes a character; the first unescaped '}' ends the string, as
    xschem's load_ascii_string reads it.
    """
    i = text.find("{", start)
    if i < 0:
        raise ValueError(f"{where}: missing {{...}} string")
    out, i = [], i + 1
    while i < len(text):
        c = text[i]
        if c == "\\" and i + 1 < len(text):
            out.append(text[i + 1])
            i += 2
        elif c == "}":
            return "".join(out), i + 1
        else:
            out.append(c)
            i += 1
    raise ValueError(f"{where}: missing close brace")


# Record tags of xschem files; C (instance) and T (text) carry two {...} strings.
_XSCHEM_TAGS = set("vGKVSEFLBPATNC")


def _xschem_records(path):
    """(tag, numeric fields, properties) of each record of an xschem .sch or .sym file."""
    text = _read_text(path)
    records = []
    i = 0
    while True:
        while i < len(text) and text[i].isspace():
            i += 1
        if i >= len(text):
            return records
        tag = text[i]
        line = text.count("\n", 0, i) + 1
        where = f"{path}:{line}"
        if tag not in _XSCHEM_TAGS:
            raise ValueError(f"{where}: unknown record tag {tag!r}")
        i += 1
        if tag in "CT":
            _, i = _brace_string(text, i, where)
        brace = text.find("{", i)
        fields = text[i:brace].split() if brace >= 0 else []
        if any(not re.fullmatch(r"[+-]?[\d.eE+-]+", f) for f in fields):
            raise ValueError(f"{where}: non-numeric field in record {tag!r}: {fields}")
        props, i = _brace_string(text, i, where)
        records.append((tag, fields, props))


def _props(text):
    """key=value attributes of an xschem property string; values may be double-quoted."""
    props = {}
    for match in re.finditer(r'([^\s=]+)=("(?:[^"\\]|\\.)*"|\S*)', text):
        props.setdefault(match.group(1), match.group(2).strip('"'))
    return props


def symbol_ports(sym_path):
    """Pin names of an xschem .sym in .subckt order.

    xschem sorts the pins (layer-5 boxes) by sim_pinnumber when every pin has
    one; otherwise it keeps their order in the file (checked with xschem 3.4.7).
    """
    pins = []
    for tag, fields, text in _xschem_records(sym_path):
        if tag != "B" or not fields or fields[0] != "5":
            continue
        props = _props(text)
        if not props.get("name"):
            raise ValueError(f"{sym_path}: pin box with no name: {{{text}}}")
        pins.append((props["name"], props.get("sim_pinnumber")))
    if not pins:
        raise ValueError(f"{sym_path}: no pins (layer 5 boxes)")
    names = [name for name, _ in pins]
    if len(set(names)) != len(names):
        raise ValueError(f"{sym_path}: duplicate pin names {names}")
    if all(number is not None for _, number in pins):
        try:
            numbers = [int(number) for _, number in pins]
        except ValueError:
            raise ValueError(f"{sym_path}: sim_pinnumber not an integer: {pins}") from None
        if len(set(numbers)) != len(numbers):
            raise ValueError(f"{sym_path}: duplicate sim_pinnumber: {pins}")
        names = [name for _, name in sorted(zip(numbers, names))]
    return names
