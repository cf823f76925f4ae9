# Builds test GDS files at run time from the kit library (never committed).
# klayout -b -r drc_lvs_mkgds.py -rd kit=KIT.gds -rd out=OUT.gds -rd mode=MODE
#   mode=wrap        : WRAP_inv_1 = tapvpwrvgnd_1 | inv_1 | tapvpwrvgnd_1 (clean)
#   mode=wrap_li     : same, but inv_1's input li1 box moved 0.05 um towards the
#                      output li1 (gap 0.17 -> 0.12 um, below li.3 = 0.17)
#   mode=nocontact   : inv_1 alone with the licon on input poly (A) removed
import pya
ly = pya.Layout()
ly.read(kit)
dbu = ly.dbu
inv = ly.cell("sky130_fd_sc_hd__inv_1")
tap = ly.cell("sky130_fd_sc_hd__tapvpwrvgnd_1")

def find_box(cell, layer, dtype, box_um):
    """Return the shape on layer/dtype equal to box_um, or abort (no silent no-op damage)."""
    li = ly.find_layer(layer, dtype)
    want = pya.DBox(*box_um).to_itype(dbu)
    for s in cell.shapes(li).each():
        if s.is_box() and s.box == want:
            return s
    raise SystemExit("damage target %d/%d %s not found" % (layer, dtype, box_um))

if mode in ("wrap", "wrap_li"):
    if mode == "wrap_li":
        s = find_box(inv, 67, 20, (0.32, 1.075, 0.65, 1.315))   # li1 on input A
        s.transform(pya.Trans(pya.Vector(int(round(0.05 / dbu)), 0)))
    top = ly.create_cell("WRAP_inv_1")
    for x in (0.0, 0.46, 1.84):   # tap (0.46 wide) | inv_1 (1.38 wide) | tap
        c = inv if x == 0.46 else tap
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(x, 0))))
elif mode == "nocontact":
    find_box(inv, 67, 16, (0.36, 1.105, 0.53, 1.275)).delete()   # licon poly->li on A
    top = inv
else:
    raise SystemExit("unknown mode " + mode)

opt = pya.SaveLayoutOptions()
opt.select_cell(top.cell_index())   # write only this cell and its children
ly.write(out, opt)
print("wrote %s top=%s" % (out, top.name))
