import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate


def ring_sides(inner, width):
    """Four rectangles of a closed ring of the given width around the inner box [[x0, y0], [x1, y1]]."""
    (x0, y0), (x1, y1) = inner
    return [
        [[x0 - width, y0 - width], [x1 + width, y0]],
        [[x0 - width, y1], [x1 + width, y1 + width]],
        [[x0 - width, y0], [x0, y1]],
        [[x1, y0], [x1 + width, y1]],
    ]


def guard_ring_template(tech):
    """Closed ptap ring on Metal1. Params: inner (the clear box inside the ring's pSD, nm) and activ_width (nm)."""
    dev = tech.params["device"]
    cont, space = dev["cont"], dev["cont_space"]
    grid = tech.params["grid_nm"]  # contact centres on the drawing grid, whatever the ring's size
    enclosure = dev["psd_enclosure_activ"]  # pSD beyond the ring's Activ on both edges

    def geometry(params):
        (x0, y0), (x1, y1) = np.asarray(params["inner"], dtype=int)
        activ_width = int(params["activ_width"])
        metal_width = activ_width - 2 * (dev["activ_enclosure_cont"] - dev["metal1_enclosure_cont"])
        if metal_width < cont + 2 * dev["metal1_enclosure_cont"]:
            raise ValueError(f"guard ring Activ width {activ_width} nm is too narrow for its contacts")
        if x1 - x0 < 4 * activ_width or y1 - y0 < 4 * activ_width:
            raise ValueError("guard ring inner box is too small")
        activ_inner = [[x0 - enclosure, y0 - enclosure], [x1 + enclosure, y1 + enclosure]]
        inset = (activ_width - metal_width) // 2
        metal_inner = [[activ_inner[0][0] - inset, activ_inner[0][1] - inset],
                       [activ_inner[1][0] + inset, activ_inner[1][1] + inset]]
        return activ_inner, activ_width, metal_inner, metal_width

    def bbox(params):
        activ_inner, activ_width, _, _ = geometry(params)
        grow = activ_width + enclosure
        return np.array([[activ_inner[0][0] - grow, activ_inner[0][1] - grow],
                         [activ_inner[1][0] + grow, activ_inner[1][1] + grow]])

    def pins(params):
        _, _, metal_inner, metal_width = geometry(params)
        side = ring_sides(metal_inner, metal_width)[0]
        return {"VSS": Pin(xy=np.array(side), layer=["Metal1", "pin"], netname="VSS")}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        activ_inner, activ_width, metal_inner, metal_width = geometry(params)
        elements = {}
        psd_inner = [[activ_inner[0][0] + enclosure, activ_inner[0][1] + enclosure],
                     [activ_inner[1][0] - enclosure, activ_inner[1][1] - enclosure]]
        for layer, inner, width in (("Activ", activ_inner, activ_width), ("Metal1", metal_inner, metal_width),
                                    ("pSD", psd_inner, activ_width + 2 * enclosure)):
            for k, side in enumerate(ring_sides(inner, width)):
                elements[f"{layer}_{k}"] = Rect(xy=np.array(side), layer=[layer, "drawing"])

        # CONTACTS ON THE RING'S CENTRE LINE
        (ax0, ay0), (ax1, ay1) = activ_inner
        half = activ_width // 2
        left, right, bottom, top = ax0 - half, ax1 + half, ay0 - half, ay1 + half
        pitch_c = cont + space
        centres = []
        count_x = (right - left) // pitch_c + 1
        start_x = left + ((right - left) - (count_x - 1) * pitch_c) // 2 // grid * grid
        for k in range(count_x):
            centres += [(start_x + k * pitch_c, bottom), (start_x + k * pitch_c, top)]
        count_y = (top - bottom) // pitch_c - 1
        start_y = bottom + ((top - bottom) - (count_y - 1) * pitch_c) // 2 // grid * grid
        for k in range(count_y):
            centres += [(left, start_y + k * pitch_c), (right, start_y + k * pitch_c)]
        h = cont // 2
        for k, (x, y) in enumerate(centres):
            elements[f"Cont_{k}"] = Rect(xy=np.array([[x - h, y - h], [x + h, y + h]]), layer=["Cont", "drawing"])
        box = bbox(params)
        return VirtualInstance(name=name, libname="ishlay", cellname="guard_ring", xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch,
                               unit_size=box[1] - box[0], pins=pins(params), transform=transform, params=params)

    return UserDefinedTemplate(name="guard_ring", bbox_func=bbox, pins_func=pins, generate_func=generate)
