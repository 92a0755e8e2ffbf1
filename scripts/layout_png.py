# ----------------------------------------------------------------------------
# layout_png.py: generates the layout plots in doc/img
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

CELLS = ["bawosc_core", "bawosc_bias"]
WIDTH = 900
HEIGHT = 900


def main():
    source, target = (sys.argv[1:3] + ["build/gds", "doc/img"][len(sys.argv) - 1:])[:2]
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    os.makedirs(target, exist_ok=True)
    for cell in CELLS:
        path = os.path.join(source, f"{cell}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"{path} is missing: run make layout first")
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(properties)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.max_hier()
        view.zoom_fit()
        out = os.path.join(target, f"{cell}.png")
        view.save_image(out, WIDTH, HEIGHT)
        print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")


if __name__ == "__main__":
    main()
