# Run by datasheet.py as `klayout -zz -r render_klayout.py` (KLayout's own Python, pya):
# renders each GDS of $FURL_RENDER (JSON list of {gds, png, w, h}) with the kit's
# layer properties ($FURL_LYP) to a PNG.
import json
import os

import pya

lyp = os.environ.get("FURL_LYP", "")
for job in json.load(open(os.environ["FURL_RENDER"])):
    lv = pya.LayoutView()
    lv.load_layout(job["gds"], True)
    if lyp and os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "true")
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(job["png"], job["w"], job["h"])
