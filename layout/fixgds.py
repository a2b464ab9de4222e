# ==================================================================================================
# fixgds.py: EXTBlock and nSD that Magic leaves off poly resistors
# ==================================================================================================
# klayout -zz -rd gds=build/layout/qvco_core.gds -r layout/fixgds.py   (rewrites the file in place)
import pya

GATPOLY  = (5, 0)
EXTBLOCK = (111, 0)   # over rppd and rhigh, as the kit's PCells draw it
NSD      = (7, 0)     # over rhigh too
GROW     = 180        # nm: pSD and EXTBlock beyond the poly, as rsil's own

ly = pya.Layout()
ly.read(gds)
poly = ly.layer(*GATPOLY)
for cell in ly.each_cell():
    kinds = [NSD, EXTBLOCK] if cell.name.startswith("rhigh") else [EXTBLOCK] if cell.name.startswith("rppd") else []
    if not kinds:
        continue
    box = pya.Region(cell.shapes(poly)).bbox().enlarged(GROW, GROW)
    for k in kinds:
        cell.shapes(ly.layer(*k)).insert(box)
ly.write(gds)
