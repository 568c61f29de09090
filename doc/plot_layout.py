# ----------------------------------------------------------------------------
# plot_layout.py: picture of the drawn sense channel
# ----------------------------------------------------------------------------
"""Draws doc/channel_layout.png from the channel's GDS with the kit's layer colours.

usage: klayout -zz -r doc/plot_layout.py -rd gds=build/layout/tcam_channel.gds -rd out=doc/channel_layout.png
"""

import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(out, 360, 900)
