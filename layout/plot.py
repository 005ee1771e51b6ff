import os
import sys

import pya

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech')
SHOWN = {'Activ', 'GatPoly', 'NWell', 'Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5',
         'TopMetal1', 'TopMetal2', 'MIM', 'PolyRes', 'TRANS'}

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(KIT, 'sg13g2.lyp'))

# only the layers that show the floorplan, with no pin or text purposes
for layer in view.each_layer():
    name = layer.source_name.split(' ')[0] if layer.source_name else ''
    label = layer.name.split('.')[0] if layer.name else ''
    layer.visible = (label in SHOWN or name in SHOWN) and layer.source_datatype in (0, -1)

view.set_config('background-color', '#ffffff')
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
print('wrote', png)
