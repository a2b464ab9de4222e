# ==================================================================================================
# snap.py: a PNG of the drawn core, KLayout
# ==================================================================================================
# klayout -zz -rd gds=build/layout/qvco_core.gds -rd png=doc/qvco_core_layout.png -rd px=900 -r layout/snap.py
import pya

# GDS layer, colour: wells, diffusion, poly, metals, MIM
LAYERS = [((31, 0), 0xc0c0ff), ((1, 0), 0x40c040), ((5, 0), 0xd04040), ((8, 0), 0x4060ff),
          ((10, 0), 0xff40ff), ((30, 0), 0x40d0d0), ((50, 0), 0xd0a040), ((67, 0), 0xa0a0a0),
          ((126, 0), 0xffa000), ((36, 0), 0xff0000), ((134, 0), 0x806040)]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (l, d), c in LAYERS:
    p = pya.LayerPropertiesNode()
    p.source = "%d/%d@1" % (l, d)
    p.fill_color = c
    p.frame_color = c
    p.dither_pattern = 5
    view.insert_layer(view.end_layers(), p)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
try:
    view.zoom_box(pya.DBox(*[float(v) for v in box.split(",")]))
except NameError:
    pass
px = int(px)
view.save_image(png, px, px)
