# Picture of a drawn cell for the documents: klayout -zz -rd gds=IN -rd png=OUT -r layout/png.py
import os
import pya

size = int(globals().get("size", "800"))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# The kit's layer table leaves marker and implant layers on, which hide the devices
hidden = ("areaid", "hvtp", "lvtn", "nsdm", "psdm", "npc", "boundary", "prBndry", "pwell")
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if any(word in node.name.lower() for word in hidden):
        node.visible = False
        view.set_layer_properties(iterator, node)
    iterator.next()

# The longer side gets `size` pixels, so a wide cell is not drawn as a thin strip
box = view.active_cellview().cell.dbbox()
width, height = (size, max(1, round(size * box.height() / box.width()))) if box.width() >= box.height() else \
    (max(1, round(size * box.width() / box.height())), size)
view.save_image(png, width, height)
