"""Draws doc/comparator_layout.png from the drawn comparator (build/layout/comparator.gds).

Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plot_layout.py
(after make layout); KLayout's own Python is used, with the kit's layer colours.
"""
import os

import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
GDS = os.path.join(ROOT, 'build', 'layout', 'comparator.gds')
PNG = os.path.join(ROOT, 'doc', 'comparator_layout.png')
LAYERS = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')

# drawing layers shown; implants, markers and texts are left out so that
# devices and wires stay readable at this size
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)}


def main():
    if not os.path.exists(GDS):
        raise SystemExit(f'{GDS} is missing: run make layout first')
    view = pya.LayoutView()
    view.load_layout(GDS, False)
    view.load_layer_props(LAYERS)
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        info = view.cellview(0).layout().get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
        iterator.next()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.zoom_fit()
    view.save_image(PNG, 1200, 560)
    print(f'wrote {PNG}')


main()
