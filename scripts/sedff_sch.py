"""Write grims12t_sedff_1's schematic from grims12t_sdff_1's flop core."""

import re
import sys

# Take the core from the scan flop
SCAN_MUX = {"MSEP", "MSEN", "MADN", "MADP", "MASN", "MASP", "MABP", "MABN", "MAEN", "MAEP"}
BLOCK = re.compile(r"N [^\n]*\{lab=(\w+)\}\nN [^\n]*\nN [^\n]*\{lab=(\w+)\}\nN [^\n]*\{lab=(\w+)\}\n"
                   r"C \{sky130_fd_pr/(\w+)\.sym\} [^\n]*\{name=(M\w+)\nW=([\d.]+)\n.*?\nmodel=(\w+)\n", re.S)

# Enable and scan mux: name, symbol, W, drain, gate, source. SPICE reads node names without case, so no
# internal net may share a pin's name (a net d would join D).
MUX = [("MSEP", "pfet_01v8_hvt", "0.42", "seb", "SE", "VPWR"), ("MSEN", "nfet_01v8", "0.42", "seb", "SE", "VGND"),
       ("MDEP", "pfet_01v8_hvt", "0.42", "deb", "DE", "VPWR"), ("MDEN", "nfet_01v8", "0.42", "deb", "DE", "VGND"),
       ("MASN", "nfet_01v8", "0.42", "xb", "SI", "a"), ("MAEN", "nfet_01v8", "0.42", "a", "SE", "VGND"),
       ("MABN", "nfet_01v8", "0.42", "c", "seb", "VGND"), ("MAGN", "nfet_01v8", "0.42", "b", "DE", "c"),
       ("MADN", "nfet_01v8", "0.42", "xb", "D", "b"), ("MAHN", "nfet_01v8", "0.42", "g", "deb", "c"),
       ("MAQN", "nfet_01v8", "0.42", "xb", "Q", "g"),
       ("MASP", "pfet_01v8_hvt", "0.64", "e", "SI", "VPWR"), ("MAEP", "pfet_01v8_hvt", "0.64", "e", "SE", "VPWR"),
       ("MABP", "pfet_01v8_hvt", "0.64", "xb", "seb", "e"), ("MAGP", "pfet_01v8_hvt", "0.64", "f", "DE", "e"),
       ("MADP", "pfet_01v8_hvt", "0.64", "f", "D", "e"), ("MAHP", "pfet_01v8_hvt", "0.64", "xb", "deb", "f"),
       ("MAQP", "pfet_01v8_hvt", "0.64", "xb", "Q", "f")]
PORTS = [("ipin", "CLK"), ("ipin", "D"), ("ipin", "DE"), ("ipin", "SE"), ("ipin", "SI"), ("iopin", "VGND"),
         ("iopin", "VNB"), ("iopin", "VPB"), ("iopin", "VPWR"), ("opin", "Q")]
TITLE = ("grims12t_sedff_1: scan-enable flop, Q <= SE ? SI : (DE ? D : Q) on CLK rise; flop core of grims12t_sdff_1, "
         "AOI222 input mux with Q fed back; written by scripts/sedff_sch.py")


def core(text):
    """(name, symbol, W, model, drain, gate, source) of each core device of the scan flop."""
    found = []
    for gate, top, bottom, symbol, name, width, model in BLOCK.findall(text):
        if name not in SCAN_MUX:
            drain, source = (bottom, top) if symbol.startswith("pfet") else (top, bottom)
            found.append((name, symbol, width, model, drain, gate, source))
    if len(found) != 20:
        sys.exit(f"sedff_sch: {len(found)} core devices found in the scan flop, not 20")
    return found


def device(k, name, symbol, width, model, drain, gate, source):
    """One device and its four pin labels, on a grid of six a row."""
    x, y = (k % 6) * 260, (k // 6) * 200
    pfet = symbol.startswith("pfet")
    top, bottom = (source, drain) if pfet else (drain, source)
    body = "VPB" if pfet else "VNB"
    wires = [f"N {x - 20} {y} {x - 60} {y} {{lab={gate}}}", f"N {x + 20} {y} {x + 60} {y} {{lab={body}}}",
             f"N {x + 20} {y - 30} {x + 20} {y - 60} {{lab={top}}}", f"N {x + 20} {y + 30} {x + 20} {y + 60} {{lab={bottom}}}",
             f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}", f"W={width}", "L=0.15", "nf=1", "mult=1",
             "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"", "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"", "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"", "sa=0 sb=0 sd=0", f"model={model}", "spiceprefix=X", "}"]
    upper, lower = ("S", "D") if pfet else ("D", "S")
    labels = [f"C {{lab_pin.sym}} {x - 60} {y} 0 0 {{name=l{k}_G sig_type=std_logic lab={gate}}}",
              f"C {{lab_pin.sym}} {x + 60} {y} 2 0 {{name=l{k}_B sig_type=std_logic lab={body}}}",
              f"C {{lab_pin.sym}} {x + 20} {y - 60} 1 0 {{name=l{k}_{upper} sig_type=std_logic lab={top}}}",
              f"C {{lab_pin.sym}} {x + 20} {y + 60} 3 0 {{name=l{k}_{lower} sig_type=std_logic lab={bottom}}}"]
    return wires, labels


def main():
    scan_flop, out = sys.argv[1:3]
    devices = [(name, symbol, width, symbol, *rest) for name, symbol, width, *rest in MUX] + core(open(scan_flop).read())
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{TITLE}}} -200 -480 0 0 0.4 0.4 {{}}"]
    labels = []
    for k, fields in enumerate(devices):
        wires, pins = device(k, *fields)
        lines += wires
        labels += pins
    lines += labels
    for k, (kind, name) in enumerate(PORTS):
        x, y = (-200, -400 + 60 * k) if kind == "ipin" else (1700, -160 + 60 * (k - 5))
        lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{k + 1} lab={name}}}")
    open(out, "w").write("\n".join(lines) + "\n")
    print(f"sedff_sch: {len(devices)} devices written to {out}")


if __name__ == "__main__":
    main()
