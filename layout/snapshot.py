# Draws a PNG of a GDS with the kit's layer colours, run as
#   klayout -zz -rd gds=FILE.gds -rd png=FILE.png -rd lyp=sg13g2.lyp -r snapshot.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1600, 400)
