"""docs/layout.png: the drawn vco core from the GDS that layout/vco.py builds (make layout-plot)."""
import sys
import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco.gds"
out = sys.argv[2] if len(sys.argv) > 2 else "docs/layout.png"
view = lay.LayoutView()
view.load_layout(gds, True)
ly = view.active_cellview().layout()
# a few layers, in the order they are drawn, so that the floor plan reads at this size
show = [((64, 20), 0xccccff), ((65, 20), 0x33aa33), ((66, 20), 0xdd3333), ((86, 20), 0x995522), ((79, 20), 0x775533),
        ((68, 20), 0x3355ff), ((69, 20), 0xdd33dd), ((70, 20), 0x22bbbb), ((89, 44), 0xffaa00), ((71, 20), 0x888888)]
view.clear_layers()
for (l, dt), col in show:
    p = lay.LayerPropertiesNode()
    p.source = "%d/%d@1" % (l, dt)
    p.fill_color = col
    p.frame_color = col
    p.dither_pattern = 1 if (l, dt) in ((71, 20), (89, 44)) else 0
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.zoom_fit()
bb = ly.top_cell().dbbox()
h = 900
w = int(h * bb.width() / bb.height())
view.save_image(out, w, h)
print("wrote %s (%d x %d px) from %s; cell %.1f x %.1f um" % (out, w, h, gds, bb.width(), bb.height()))
