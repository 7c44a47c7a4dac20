# ----------------------------------------------------------------------
# plot.py   Plot of the drawn MDAC core for the documents
# ----------------------------------------------------------------------
# Run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd lyp=LYP -rd png=PNG

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 700)
