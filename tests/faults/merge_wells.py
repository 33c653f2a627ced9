# Deliberate test bug: it draws n-well across the gap between a cell's buffer
# well and its logic well, so that Vd2 and Vd1 meet through the wells. Applied
# only to a copy by signoff's faults check. The LEF is left as built.
#
# klayout -b -r tests/faults/merge_wells.py -rd cell=fa_qr_1

import klayout.db as db


# klayout -b exits 0 after sys.exit, so every failure raises
def fail(message):
    raise RuntimeError(f"merge_wells.py: {message}")


cell_name = globals().get("cell")
if not cell_name:
    fail("give -rd cell=NAME")
gds_path = f"build/gds/{cell_name}.gds"

layout = db.Layout()
layout.read(gds_path)
top = layout.cell(cell_name)
if top is None:
    fail(f"{gds_path} has no cell {cell_name}")
nwell = layout.find_layer(64, 20)
if nwell is None:
    fail(f"{gds_path} has no nwell (64/20)")


def wells():
    return db.Region(top.begin_shapes_rec(nwell)).merged()


# Buffer well below, logic well above
found = sorted((polygon.bbox() for polygon in wells().each()), key=lambda box: box.bottom)
if len(found) != 2:
    fail(f"{cell_name} has {len(found)} separate n-wells, not 2")
buffer_well, logic_well = found
if buffer_well.top >= logic_well.bottom:
    fail(f"the n-wells of {cell_name} do not lie one above the other")
left = max(buffer_well.left, logic_well.left)
right = min(buffer_well.right, logic_well.right)
if left >= right:
    fail(f"the n-wells of {cell_name} share no x range")

# Bridge over the gap
bridge = db.Box(left, buffer_well.top, right, logic_well.bottom)
top.shapes(nwell).insert(bridge)
if wells().count() != 1:
    fail(f"the bridge {bridge} left {cell_name} with {wells().count()} n-wells")
layout.write(gds_path)
print(f"merge_wells.py: merged the n-wells of {cell_name} with nwell {bridge.to_dtype(layout.dbu)} um")
