#!/usr/bin/env python3
"""Write an xschem schematic (.sch) and symbol (.sym) from a leaf cell's device table.

The table (xschem/src/CELL.cell) is the hand-written source of each leaf cell: one line a
device with its nets, sizes and the reason for them. This script places every device of the
kit's sky130_fd_pr symbols on a grid, ties each pin to its net with a label, and writes the
reason as text beside the device, so the schematic opens in xschem and netlists with it.

Table lines:
  cell NAME
  doc  free text (repeatable; printed at the top of the sheet)
  port in|out|io NET [NET ...]   (the subcircuit's port order is the order of these lines)
  NAME SYMBOL PIN=NET ... PARAM=VALUE ... ; reason
SYMBOL is a sky130_fd_pr symbol name (nfet_01v8, pfet_01v8_lvt, cap_mim_m3_1,
res_high_po_0p35, ...) or 'wirecap' for an estimated wire load (an ideal capacitor, named
as such: the kit has no wire device).
"""
import re
import sys

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},   # the kit's pfet has S on top
    "cap_mim": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "wirecap": {"p": (0, -30), "m": (0, 30)},
}
FET_DEFAULTS = ["nf=1", "mult=1"]


def kind(sym):
    if sym == "wirecap":
        return "wirecap"
    if re.match(r"[np]fet_01v8", sym):
        return sym[0] + "fet"
    if sym.startswith("cap_mim"):
        return "cap_mim"
    if sym.startswith("res_"):
        return "res"
    raise SystemExit(f"mksch: unknown symbol {sym}")


def parse(path):
    cell, doc, ports, devs = None, [], [], []
    for n, raw in enumerate(open(path), 1):
        line = raw.rstrip("\n")
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        body, _, why = line.partition(";")
        words = body.split()
        if words[0] == "cell":
            cell = words[1]
        elif words[0] == "doc":
            doc.append(line.split(None, 1)[1] if len(words) > 1 else "")
        elif words[0] == "port":
            if words[1] not in ("in", "out", "io"):
                raise SystemExit(f"{path}:{n}: port direction must be in, out or io")
            ports += [(words[1], w) for w in words[2:]]
        else:
            name, sym = words[0], words[1]
            k = kind(sym)
            pins, params = {}, []
            for w in words[2:]:
                key, eq, val = w.partition("=")
                if not eq:
                    raise SystemExit(f"{path}:{n}: '{w}' is not KEY=VALUE")
                if key in PINS[k]:
                    pins[key] = val
                else:
                    params.append(w)
            missing = set(PINS[k]) - set(pins)
            if missing:
                raise SystemExit(f"{path}:{n}: {name} lacks pins {sorted(missing)}")
            if not why.strip():
                raise SystemExit(f"{path}:{n}: {name} has no reason for its size")
            devs.append((name, sym, k, pins, params, why.strip()))
    if not cell:
        raise SystemExit(f"{path}: no 'cell' line")
    return cell, doc, ports, devs


def esc(s):
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def write_sch(cell, doc, ports, devs, src):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    head = [f"{cell}: written by tools/mksch.py from {src}; edit that table, not this sheet."] + doc
    out.append(f"T {{{esc(chr(10).join(head))}}} -400 -{140 + 20 * len(head)} 0 0 0.3 0.3 {{}}")
    sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}
    for i, (d, net) in enumerate(ports):
        out.append(f"C {{{sym[d]}}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={net}}}")
    cols = 3
    for i, (name, s, k, pins, params, why) in enumerate(devs):
        x, y = (i % cols) * 700, (i // cols) * 260
        if k == "wirecap":
            if not name.upper().startswith("C"):
                raise SystemExit(f"mksch: wire load {name} must be named C...")
            props = f"name={name} value={dict(p.split('=', 1) for p in params)['C']}"
            symfile = "capa.sym"
        else:
            extra = FET_DEFAULTS if k.endswith("fet") else []
            have = {p.split("=")[0] for p in params}
            props = " ".join([f"name={name}"] + params + [e for e in extra if e.split("=")[0] not in have]
                             + [f"model={s}", "spiceprefix=X"])
            symfile = f"sky130_fd_pr/{s}.sym"
        out.append(f"C {{{symfile}}} {x} {y} 0 0 {{{props}}}")
        for pin, (px, py) in PINS[k].items():
            rot = 2 if px < 0 or (px == 0 and py < 0) else 0
            out.append(f"C {{lab_pin.sym}} {x + px} {y + py} {rot} 0 {{name=l_{name}_{pin} lab={pins[pin]}}}")
        out.append(f"T {{{esc(why)}}} {x + 90} {y + 40} 0 0 0.18 0.18 {{}}")
    return "\n".join(out) + "\n"


def write_sym(cell, ports):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           f"K {{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}}",
           "V {}", "S {}", "E {}"]
    h = 20 * len(ports) + 20
    out.append(f"B 4 -130 -20 130 {h - 20} {{}}")
    for i, (d, net) in enumerate(ports):
        y = i * 20
        dirn = {"in": "in", "out": "out", "io": "inout"}[d]
        out.append(f"B 5 -132.5 {y - 2.5} -127.5 {y + 2.5} {{name={net} dir={dirn}}}")
        out.append(f"T {{{net}}} -125 {y - 6} 0 0 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} -60 {h - 15} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: mksch.py CELL.cell OUTDIR")
    src, outdir = sys.argv[1], sys.argv[2]
    cell, doc, ports, devs = parse(src)
    open(f"{outdir}/{cell}.sch", "w").write(write_sch(cell, doc, ports, devs, src))
    open(f"{outdir}/{cell}.sym", "w").write(write_sym(cell, ports))


if __name__ == "__main__":
    main()
