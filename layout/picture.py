"""Layout picture"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

# Render every layer with the kit's colours
print(f"picture: {gds} to {png}")
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(1, 1)
view.zoom_box(box)
view.save_image(png, width, round(width * box.height() / box.width()))
