"""Op-amp layout plot"""

import json
import os
import pathlib
import subprocess

import matplotlib.image
from matplotlib.patches import Patch

import common

GDS = "build/layout/opamp.gds"
LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
RENDER = common.PLOTS / "layout_render.py"
WORK = "build/datasheet/layout"
RENDER_WIDTH = 560
AXES_LEFT = 60
AXES_BOTTOM = 70


def render(gds, lyp, work):
    """Draw the cell with the kit's layer colours in KLayout."""
    image = work / "opamp_render.png"
    layers = work / "opamp_layers.json"
    for path in (image, layers):
        path.unlink(missing_ok=True)
    command = ["klayout", "-zz", "-r", str(RENDER), "-rd", f"gds={gds}", "-rd", f"lyp={lyp}",
               "-rd", f"image={image}", "-rd", f"layers={layers}", "-rd", f"width={RENDER_WIDTH}"]
    print("running klayout", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise common.PlotError("klayout is not installed") from None
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0 or not image.is_file() or not layers.is_file():
        raise common.PlotError(f"klayout failed with exit status {result.returncode}: {result.stderr.strip()}")
    return matplotlib.image.imread(image), json.loads(layers.read_text())


def draw(args):
    gds = common.ROOT / GDS
    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_FILE
    work = common.ROOT / WORK
    for path, hint in ((gds, "run make layout"), (lyp, "set PDK_ROOT to the kit")):
        if not path.is_file():
            raise common.PlotError(f"{path} is missing: {hint}")
    work.mkdir(parents=True, exist_ok=True)
    print(f"reading {gds.relative_to(common.ROOT)}", flush=True)
    picture, drawn = render(gds, lyp, work)

    # Picture on micrometre axes, one image pixel to one screen pixel
    left, bottom, right, top = drawn["box"]
    pixels_wide, pixels_high = drawn["pixels"]
    width, height = drawn["size"]
    fig = common.figure()
    figure_wide, figure_high = fig.get_size_inches() * fig.dpi
    axes = fig.add_axes((AXES_LEFT / figure_wide, AXES_BOTTOM / figure_high,
                         pixels_wide / figure_wide, pixels_high / figure_high))
    axes.imshow(picture, extent=(left, right, bottom, top), interpolation="none")
    axes.set_xlabel("x (\u00b5m)")
    axes.set_ylabel("y (\u00b5m)")
    axes.set_title(f"Op-amp layout, {width:.2f} \u00d7 {height:.2f} \u00b5m ({width * height:.0f} \u00b5m\u00b2)",
                   fontsize=10)

    # Layer key
    handles = [Patch(facecolor=layer["fill"], edgecolor=layer["frame"], label=layer["name"])
               for layer in drawn["layers"]]
    fig.legend(handles=handles, loc="center left", bbox_to_anchor=((AXES_LEFT + pixels_wide + 20) / figure_wide, 0.52),
               fontsize=7, frameon=False, title="Layers (kit colours)", title_fontsize=8)

    gds_name = gds.relative_to(common.ROOT)
    common.footer(fig, __file__, f"{gds_name} at commit {common.run_source(args.run)}, drawn in Magic")
    common.save(fig, __file__, args.output)


if __name__ == "__main__":
    common.main(draw, "layout plot")
