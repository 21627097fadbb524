import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layers (number, datatype)
PSD = (14, 0)
EXTBLOCK = (111, 0)

# Layers shown in the picture, bottom to top, with their colours
SHOWN = [
    ((1, 0), 0x00CC66, "Activ"),
    ((5, 0), 0xBB0000, "GatPoly"),
    ((128, 0), 0xFF3333, "RES"),
    ((33, 0), 0xFFFF00, "EmWind"),
    ((8, 0), 0x3366FF, "Metal1"),
    ((10, 0), 0xCC9900, "Metal2"),
    ((30, 0), 0x99CC33, "Metal3"),
    ((50, 0), 0xCC66CC, "Metal4"),
    ((67, 0), 0x33CCCC, "Metal5"),
    ((126, 0), 0xFF6633, "TopMetal1"),
    ((134, 0), 0x996633, "TopMetal2"),
]


def devices(gds, counts):
    """One flat cell npn13G2_nxN for each emitter count, from the kit's KLayout PCell."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(library), str(library / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

    layout = pya.Layout()
    layout.dbu = 0.001
    for count in counts:
        variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
        cell = layout.create_cell(f"npn13G2_nx{count}")
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
    layout.cleanup()
    layout.write(str(gds))


def add_extblock(layout):
    """Magic leaves EXTBlock out of the rppd cells that it generates. Cover each one's pSD with it."""
    psd, block = layout.layer(*PSD), layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        if cell.name.startswith("rppd") and cell.shapes(block).is_empty():
            cell.shapes(block).insert(db.Region(cell.shapes(psd)).sized(20))


def picture(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds))
    for (number, datatype), colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), True)


def main():
    parser = argparse.ArgumentParser(description="npn13G2 PCells for Magic, EXTBlock for its rppd cells, and layout pictures")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--devices", type=int, nargs="+", metavar="NX", help="write the npn13G2 PCells to gds")
    args = parser.parse_args()
    if args.devices:
        devices(args.gds, args.devices)
        return
    if args.png:
        picture(args.gds, args.png, args.width)
        return
    layout = db.Layout()
    layout.read(str(args.gds))
    add_extblock(layout)
    layout.write(str(args.gds))


if __name__ == "__main__":
    main()
