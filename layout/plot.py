"""Writes doc/ota_trim_layout.png from build/layout/ota_trim.gds (make plot)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, 'build', 'layout', 'ota_trim.gds')
OUTPUT = os.path.join(ROOT, 'doc', 'ota_trim_layout.png')
PROPERTIES = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
# devices, Metal1 to Metal3 and the capacitors, without the upper metal that would hide them
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (14, 0), (30, 0), (31, 0), (32, 0), (46, 0), (128, 0), (36, 0)}


def main():
    for path in (LAYOUT, PROPERTIES):
        if not os.path.isfile(path):
            sys.exit(f'plot: no {path}')
    view = lay.LayoutView()
    view.load_layout(LAYOUT, False)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.zoom_fit()
    view.save_image(OUTPUT, 900, 900)
    print(f'wrote {OUTPUT}')


if __name__ == '__main__':
    main()
