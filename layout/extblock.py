"""Add the EXTBlock layer (111/0) that Magic leaves out of its GDS to the rppd cells."""
import sys
import klayout.db as db

src, dst = sys.argv[1:3]
ly = db.Layout()
ly.read(src)
poly, polyres = ly.layer(5, 0), ly.layer(128, 0)
ext = ly.layer(111, 0)
# Magic's own cifout rule: each resistor's poly (GatPoly touching PolyRes), grown by 0.18 um,
# with gaps under 0.31 um closed.
for cell in ly.each_cell():
    res = db.Region(cell.shapes(polyres))
    if res.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).merged().interacting(res)
    block = (heads + res).merged().sized(180).sized(155).sized(-155)
    cell.shapes(ext).insert(block)
    print(f"{cell.name}: EXTBlock over {res.count()} resistor bodies")
ly.write(dst)
