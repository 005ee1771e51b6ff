import os

import pya

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech')
SHOWN = {'Activ', 'GatPoly', 'NWell', 'Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5',
         'TopMetal1', 'TopMetal2', 'MIM', 'PolyRes', 'TRANS'}

# gds and png come from klayout's -rd options
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(KIT, 'sg13g2.lyp'))

# drawing layers only, no pins, texts or markers
for layer in view.each_layer():
    name = layer.name.split('.')[0] if layer.name else ''
    layer.visible = name in SHOWN and layer.source_datatype in (0, -1)

view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
