# Deliberate test bug: it moves one pin of a built cell, in both its GDS and
# its LEF, so that the two still agree and only the template's lines are
# broken. Applied only to a copy by signoff's faults check.
#
# klayout -b -r tests/faults/move_pin.py -rd cell=fa_qr_1 -rd pin=Vd2 -rd dy=0.34

import re

import klayout.db as db


# klayout -b exits 0 after sys.exit, so every failure raises
def fail(message):
    raise RuntimeError(f"move_pin.py: {message}")


cell_name = globals().get("cell")
pin_name = globals().get("pin")
if not cell_name or not pin_name:
    fail("give -rd cell=NAME -rd pin=NAME")
shift_x = round(float(globals().get("dx", "0")) * 1000)
shift_y = round(float(globals().get("dy", "0")) * 1000)
gds_path = f"build/gds/{cell_name}.gds"
lef_path = f"build/lef/{cell_name}.lef"

# LEF: every RECT of the pin's ports
text = open(lef_path).read()
match = re.search(rf"^  PIN {re.escape(pin_name)}\n(.*?)^  END {re.escape(pin_name)}\n", text, re.S | re.M)
if match is None:
    fail(f"{lef_path} has no pin {pin_name}")
rects = []


def moved(found):
    x0, y0, x1, y1 = (round(float(v) * 1000) for v in found.groups())
    rects.append((x0, y0, x1, y1))
    values = (x0 + shift_x, y0 + shift_y, x1 + shift_x, y1 + shift_y)
    return "RECT " + " ".join(f"{v / 1000:g}" for v in values) + " ;"


body = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", moved, match.group(1))
if not rects:
    fail(f"pin {pin_name} of {lef_path} has no RECT")
open(lef_path, "w").write(text[: match.start(1)] + body + text[match.end(1) :])

# GDS: the drawn and pin shapes equal to those rectangles, and the pin's label
layout = db.Layout()
layout.read(gds_path)
top = layout.cell(cell_name)
boxes = [db.Box(*r) for r in rects]
shift = db.Trans(shift_x, shift_y)
count = 0
for index in layout.layer_indexes():
    for shape in list(top.shapes(index).each()):
        if shape.is_box() and shape.box in boxes:
            shape.transform(shift)
            count += 1
        elif shape.is_text() and shape.text.string == pin_name and any(b.contains(shape.text.trans.disp.to_p()) for b in boxes):
            shape.transform(shift)
if count == 0:
    fail(f"{gds_path} has no shape equal to pin {pin_name}")
layout.write(gds_path)
print(f"move_pin.py: moved pin {pin_name} of {cell_name} by {shift_x} and {shift_y} nm in {count} GDS shapes and {len(rects)} LEF rectangles")
