import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "layout", "nsq_core.gds"), True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "nsq_core_layout.png"), 900, 860)
