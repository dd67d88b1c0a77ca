"""Picture of the drawn core with its blocks named."""

import sys

import klayout.db as db
import klayout.lay as lay

# block names and their centres in um, as the layout scripts place them
BLOCKS = (
    ("STAGE 1", 0, 12),
    ("INPUT DC BLOCKS", -90, 66),
    ("INPUT DC BLOCKS", 90, 66),
    ("GAIN STEP", -92, 100),
    ("GAIN STEP", 92, 100),
    ("RAIL DECOUPLING", -160, 55),
    ("RAIL DECOUPLING", 160, 55),
    ("REFERENCE AND BIAS", 0, 122),
    ("SUPPLY DECOUPLING", -160, 186),
    ("SUPPLY DECOUPLING", 160, 186),
    ("STAGE 2", -170, 262),
    ("STAGE 2", 170, 262),
    ("RAIL DECOUPLING", -75, 262),
    ("RAIL DECOUPLING", 75, 262),
)

WIDTH = 1200
HEIGHT = 10.0


def main(gds, png):
    print(f"layout picture: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = view.cellview(index).cell
    names = layout.layer(db.LayerInfo(255, 0, "names"))
    generator = db.TextGenerator.default_generator()
    for text, x, y in BLOCKS:
        glyphs = generator.text(text, layout.dbu, HEIGHT)
        box = glyphs.bbox()
        shift = db.Trans(int(x / layout.dbu) - box.center().x, int(y / layout.dbu) - box.center().y)
        top.shapes(names).insert(glyphs.transformed(shift))
    view.add_missing_layers()
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer == 255:
            layer.fill_color = layer.frame_color = 0x000000
            layer.dither_pattern = 0
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"layout picture: wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main(*sys.argv[1:3])
