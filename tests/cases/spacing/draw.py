# Spacing case drawer

import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: draw.py OUT.gds CELL < shapes (box LAYER X1 Y1 X2 Y2 | label LAYER TEXT X Y, in um)")
target, cell_name = Path(sys.argv[1]), sys.argv[2]
if not os.environ.get("PDK_ROOT"):
    sys.exit("draw.py: PDK_ROOT is not set")

# Read layer numbers from the kit's layer properties
lyp = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
numbers = {}
for entry in ElementTree.parse(lyp).iter():
    match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", entry.findtext("source") or "")
    if entry.findtext("name") and match:
        numbers.setdefault(entry.findtext("name").strip(), (int(match[1]), int(match[2])))

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(cell_name)


def layer(name):
    if name not in numbers:
        sys.exit(f"draw.py: no layer {name} in {lyp}")
    return layout.layer(*numbers[name])


# Draw each line of the description
print(f"draw.py: drawing {cell_name} into {target}", flush=True)
for number, line in enumerate(sys.stdin, 1):
    words = line.split()
    if not words:
        continue
    if words[0] == "box" and len(words) == 6:
        cell.shapes(layer(words[1])).insert(db.DBox(*map(float, words[2:])))
    elif words[0] == "label" and len(words) == 5:
        cell.shapes(layer(words[1])).insert(db.DText(words[2], float(words[3]), float(words[4])))
    else:
        sys.exit(f"draw.py: line {number}: cannot read '{line.strip()}'")

target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
