"""Reading a sign-off run for the project's generated documents: the sign-off's own table, its rows
matched to the configuration's row names, and the benches whose netlist holds the drawn first stage."""


# figures that set the model against the transistors on the adc bench's stimulus
AGREEMENT = {"adc.agree_lsb", "adc.release_agree_lsb", "adc.over_agree_lsb", "adc.decoded_err_mv"}
# figures that hold the committed model parameter files to the block benches' parameters
PARAMETERS = {"model.params_drift"}


class RunError(Exception):
    """The run can't be read: a missing or garbled file."""


def table_rows(spec, rows):
    """The table's two head lines, and (row name, line, cells by column) for each of its rows, in order.

    The table names a row by its 'about'; rows that share an 'about' follow in the configuration's order.
    """
    path = spec / "table.md"
    if not path.exists():
        raise RunError(f"{path} is missing: run signoff first")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 2 or not lines[0].startswith("| Row"):
        raise RunError(f"{path} is not the sign-off's table")
    heads = [c.strip() for c in lines[0].strip("|").split("|")]
    about = {}
    for row in rows:
        about.setdefault(row.get("about"), []).append(row["name"])
    found = []
    for line in lines[2:]:
        cells = dict(zip(heads, [c.strip() for c in line.strip("|").split("|")]))
        names = about.get(cells.get("Row"), [])
        if not names:
            raise RunError(f"{path}: no row of the configuration is about '{cells.get('Row')}'")
        found.append((names.pop(0), line, cells))
    return lines[:2], found


def drawn_benches(spec):
    """Benches whose netlist holds the first stage extracted from its layout."""
    return {bench.name for bench in spec.iterdir() if bench.is_dir()
            and any("extracted by Magic" in f.read_text(errors="replace")[:400] for f in bench.glob("*/cells.spice"))}
