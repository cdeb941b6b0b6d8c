# Small PNG of the drawn DAC for docs/: klayout -zz -r layout/wento_dac_png.py -rd gds=... -rd png=...
import os
import pya

lv = pya.LayoutView()
lv.load_layout(gds, True)  # noqa: F821 (given with -rd)
lv.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.zoom_fit()
lv.save_image(png, 900, 820)  # noqa: F821
