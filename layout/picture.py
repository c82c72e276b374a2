# Layout picture for the datasheet

import sys

import klayout.lay as lay

# Draw every level of the GDS on white, fitted to the picture
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 400, 1800)
print(f"picture: wrote {sys.argv[2]}")
