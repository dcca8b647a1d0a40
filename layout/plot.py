import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (1200, 640)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.max_hier()
view.zoom_fit()
view.save_image(target, width, height)
