# Picture of the drawn tap array for doc/: the whole row, and its left end up close
import io
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
CLOSE_WIDTH = 41  # front dummy column and slices 0 and 1, um


def render(gds, box, width, folder, name):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_box(box)
    path = os.path.join(folder, name)
    view.save_image(path, width, round(width * box.height() / box.width()))
    return plt.imread(path)


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    whole = layout.top_cell().dbbox().enlarged(1, 1)
    close = db.DBox(whole.left, whole.bottom, whole.left + CLOSE_WIDTH, whole.top)
    with tempfile.TemporaryDirectory() as folder:
        row = render(gds, whole, 2400, folder, "row.png")
        end = render(gds, close, 1300, folder, "end.png")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 10), height_ratios=[1, 8])
    top.imshow(row, extent=(whole.left, whole.right, whole.bottom, whole.top))
    top.set_title(f"tap_array as drawn ({os.path.basename(gds)}), {whole.width():.0f} um wide", fontsize=9)
    bottom.imshow(end, extent=(close.left, close.right, close.bottom, close.top))
    bottom.set_title("left end: front dummy column with a reference and the ref driver, slice 0 (even) and slice 1 (odd)", fontsize=9)
    for axes in (top, bottom):
        axes.set_xlabel("um", fontsize=8)
        axes.tick_params(labelsize=7)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=110)
    Image.open(buffer).convert("RGB").quantize(64).save(png, optimize=True)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
