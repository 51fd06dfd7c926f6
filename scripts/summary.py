#!/usr/bin/env python3
"""Copy the sign-off table of the last run into README.md between its results markers."""
import pathlib
import re
import sys

root = pathlib.Path(__file__).resolve().parent.parent
table_path = root / "build/signoff/tahboost/spec/table.md"
readme_path = root / "README.md"

table = table_path.read_text().strip()
if not table.startswith("| Row |"):
    sys.exit(f"{table_path}: not a sign-off table")

block = (
    "<!-- results: written by `make summary` from build/signoff/tahboost/spec/table.md -->\n"
    "From the last `signoff run signoff/tahboost.toml`. Every row there runs with the converter's\n"
    "blocks extracted: tahboost_core, tahboost_nog and tahboost_caps, each from its drawn layout.\n"
    "The regulation controller (tahboost_ref, tahboost_div, tahboost_cmp and tahboost_gate) is not\n"
    "drawn yet and runs from its schematics in every row, with REG low in the specification's rows.\n"
    "The wires between the blocks are estimates (spice/tahboost.spice, spice/tahboost_reg.spice).\n"
    "Worst is the worst value over the corners and mismatch samples that the row covers.\n\n"
    f"{table}\n"
    "<!-- /results -->"
)
text = readme_path.read_text()
pattern = re.compile(r"<!-- results:.*?<!-- /results -->", re.S)
if not pattern.search(text):
    sys.exit(f"{readme_path}: no results markers")
readme_path.write_text(pattern.sub(lambda _: block, text))
