"""Sort Magic's DRC markers of the bank into those inside the kit's capacitor cells and the rest.

    klayout -b -rd gds=GDS -rd cell=CELL -rd marks=LOG -rd cap=KITCELL -r layout/drc_classify.py

Magic's full rules flag the kit cell sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3 on
its own via1 pieces, inside its 1.77 um finger square. A marker of that via1 rule wholly inside
the finger square of a placed kit cell is counted as the kit's; the bank draws no via1 there.
Every other marker, of any rule or anywhere else, is the bank's own and is printed.
"""
import re

import pya


class ClassifyError(RuntimeError):
    """Raised so that KLayout's batch mode exits non-zero, which sys.exit does not make it do."""

FINGERS = pya.DBox(0, 0, 1.77, 1.77)   # the kit cell's fingers, from its origin
KIT_RULE = "Via1 spacing"

layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)
kit = layout.cell(cap)
if top is None or kit is None:
    raise ClassifyError(f"drc_classify: {cell} or {cap} is not in {gds}")
fingers = pya.Box(0, 0, int(round(FINGERS.right / layout.dbu)), int(round(FINGERS.top / layout.dbu)))
squares = []
it = top.begin_instances_rec()
it.targets = [kit.cell_index()]
while not it.at_end():
    squares.append(fingers.transformed(it.trans() * it.inst_trans()))
    it.next()

text = open(marks).read()
if "DRC_DONE" not in text:
    raise ClassifyError(f"drc_classify: Magic's DRC did not finish ({marks})")
# a marker counts as the kit's if it lies wholly inside a finger square, to within 1 dbu
region = pya.Region()
for box in squares:
    region.insert(box.enlarged(1, 1))
region.merge()
kit_marks = own = 0
for line in text.splitlines():
    if not line.startswith("MARK"):
        continue
    found = re.fullmatch(r"MARK (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (.+)", line)
    if not found:
        raise ClassifyError(f"drc_classify: unreadable marker line in {marks}: {line}")
    x1, y1, x2, y2, why = found.groups()
    box = pya.Box(*(int(round(float(v) / layout.dbu)) for v in (x1, y1, x2, y2)))
    if why.startswith(KIT_RULE) and (pya.Region(box) - region).is_empty():
        kit_marks += 1
    else:
        own += 1
        print(f"# own marker at ({x1}, {y1}) to ({x2}, {y2}): {why}")
print(f"kit_capacitor_cells = {len(squares)}")
print(f"kit_cell_markers = {kit_marks}")
print(f"magic_drc_own_errors = {own}")
