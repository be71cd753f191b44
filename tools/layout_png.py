# Layout picture for the datasheet, run by KLayout in batch:
#   klayout -zz -r tools/layout_png.py -rd gds=GDS -rd png=PNG -rd lyp=LAYER_PROPERTIES
import pya

# read the arguments that -rd sets
for name in ("gds", "png", "lyp"):
    if name not in globals():
        raise SystemExit(f"layout_png: -rd {name}=... is missing")
print(f"layout_png: drawing {gds}")

# show every layer of the top cell with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# write a small picture
view.save_image(png, 720, 720)
print(f"layout_png: wrote {png}")
