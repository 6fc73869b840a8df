# Layout picture for the datasheet

import argparse
import os
import sys

import klayout.lay as lay


def default_layers():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if os.path.exists(path) else None


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS top cell as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    parser.add_argument("--cell", help="cell to draw (default: the top cell)")
    parser.add_argument("--layers", default=default_layers(), help="KLayout layer properties file")
    args = parser.parse_args()

    # Load the layout and its layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    if args.layers:
        view.load_layer_props(args.layers)
    view.add_missing_layers()
    layout = view.cellview(index).layout()

    # Show the whole hierarchy of the chosen cell
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"layout_png: no cell {args.cell} in {args.gds}")
        view.cellview(index).cell = cell
    cell = view.cellview(index).cell
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio, with a small margin
    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    print(f"layout_png: {cell.name} {box.width():.1f} x {box.height():.1f} um "
          f"as {args.width} x {height} px")
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png}, {os.path.getsize(args.png) // 1024} KiB")


if __name__ == "__main__":
    main()
