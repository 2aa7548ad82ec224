"""Write every figure of a signoff run, by row and corner, with what it was simulated on."""
import argparse
import csv
import pathlib
import sys

# What each bench simulates. The array's drawn leaves (pair, generator, write driver, column wordline
# driver, tristate buffer) are extracted in every transistor bench; the row and output periphery stays
# schematic with estimated wire loads.
SOURCES = {
    "model": "model (stage delays from block runs at the corner)",
    "logic": "Icarus, RTL and mapped controller",
    "flow": "OpenROAD, routed controller",
    "setup_hold": "transistors, extracted array leaves, schematic row and output periphery, routed controller",
    "array_write": "transistors, extracted array block",
}
TRANSISTORS = "transistors, extracted array leaves, schematic row and output periphery"


def source(row, figure):
    bench = figure.split(".")[0]
    if row == "model_tacc":
        return "model against transistors, extracted array leaves"
    return SOURCES.get(bench, TRANSISTORS)


def read_rows(limits):
    """Row name to (figure, about, stretch) from the limits and configuration files, in their order."""
    import tomllib

    rows = {}
    for path in limits:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec["figure"], spec.get("about", ""), spec.get("stretch", False))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=pathlib.Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--config", type=pathlib.Path, action="append", required=True,
                        help="a configuration or limits file that holds [[spec]] rows (repeat)")
    parser.add_argument("--run", required=True, help="the words that name the run, for the heading")
    args = parser.parse_args()

    rows = read_rows(args.config)
    if not args.values.exists():
        sys.exit(f"figures_table: {args.values}: no such file")
    with args.values.open() as handle:
        values = list(csv.DictReader(handle))
    if not values or "row" not in values[0]:
        sys.exit(f"figures_table: {args.values}: no rows")
    unknown = sorted({line["row"] for line in values} - set(rows))
    if unknown:
        sys.exit(f"figures_table: rows not in the configuration: {', '.join(unknown)}")

    print(f"Written by tools/figures_table.py from spec/values.csv of {args.run}; do not edit by hand.")
    print()
    print("| row | where | value | unit | simulated on |")
    print("|---|---|---|---|---|")
    for name, (figure, about, stretch) in rows.items():
        found = [line for line in values if line["row"] == name]
        label = f"{name} (stretch)" if stretch else name
        if not found:
            print(f"| {label} | | not measured | | |")
            continue
        for index, line in enumerate(found):
            where = line["where"]
            # a 3-sigma row gives mean - 3 sigma and mean + 3 sigma under one place
            twins = [other for other in found if other["where"] == where]
            if len(twins) == 2:
                low = min(float(other["value"]) for other in twins)
                where += ", mean - 3 sigma" if float(line["value"]) == low else ", mean + 3 sigma"
            print(f"| {label} | {where} | {float(line['value']):g} | {line['unit']} | {source(name, figure)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
