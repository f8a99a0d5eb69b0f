# rfcore: LNA, mixer and replica drawn as one cell from the kit's PCells
import os
import sys

import pya

KIT_LIBRARY = "SG13_dev"
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25


def fail(message):
    # klayout -r ignores sys.exit's status, so leave through os._exit
    sys.stderr.write("error: %s\n" % message)
    sys.stderr.flush()
    os._exit(1)


def um(value):
    return int(round(value * 1000))


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x1, y1, x2, y2):
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)


def device(cell, pcell, params, x, y, rotation=0, mirror=False):
    """Place one kit PCell; rotation in quarter turns, mirror about the x axis first."""
    master = cell.layout().create_cell(pcell, KIT_LIBRARY, params)
    if master is None:
        fail("the kit library %s has no PCell %s" % (KIT_LIBRARY, pcell))
    cell.insert(pya.CellInstArray(master.cell_index(), pya.Trans(rotation, mirror, um(x), um(y))))
    return master


METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """Via stack centred on (x, y) between two metals, in either order. A stack of one or
    two cuts gets a 0.4 um pad on every metal in between, because its own pads fail the
    minimum metal area (M2.d, M4.d)."""
    low, high = sorted((METAL_ORDER.index(bottom), METAL_ORDER.index(top)))
    master = device(cell, "via_stack", {"b_layer": METAL_ORDER[low], "t_layer": METAL_ORDER[high],
                                        "vn_columns": columns, "vn_rows": rows}, x, y)
    if columns * rows <= 2:
        for metal in METAL_ORDER[low + 1:high]:
            rect(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return master


def port_label(cell, metal, x1, y1, x2, y2, name):
    """Port on metal: a pin box over the wire and the net name at its centre."""
    layout = cell.layout()
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(layout, metal, PIN_PURPOSE)).insert(box)
    text = pya.Text(name, pya.Trans(box.center().x, box.center().y))
    cell.shapes(layer(layout, metal, TEXT_PURPOSE)).insert(text)


def new_layout():
    if pya.Library.library_by_name(KIT_LIBRARY) is None:
        fail("the kit's PCell library %s is not loaded; run klayout with "
             "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" % KIT_LIBRARY)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


# LNA and replica block of rfcore

LNA_PMOS = {"w": "9.6u", "ws": "2.4u", "l": "0.25u", "ng": "4"}
LNA_NMOS = {"w": "4.8u", "ws": "2.4u", "l": "0.25u", "ng": "2"}
LNA_NMOS_REPLICA = {"w": "5.5u", "ws": "2.75u", "l": "0.25u", "ng": "2"}
LNA_RF_SEGMENT = {"w": "0.5u", "l": "49u"}
LNA_R2 = {"w": "0.5u", "l": "49.6u", "b": "1"}

# row pitches and origins
LNA_PMOS_PITCH = 3.6
LNA_NMOS_PITCH = 4.5
LNA_PMOS_X = 83.6
LNA_NMOS_X = LNA_PMOS_X + 6 * LNA_PMOS_PITCH - 5 * LNA_NMOS_PITCH
LNA_NMOS_Y = 4.3
# each NMOS unit's vss via stack to the Metal3 strap, 3 by 3 cuts (1.11 um wide pad),
# centred this far into the unit, past its right edge and short of the next unit
LNA_NMOS_VSS_VIA_X = 2.8
LNA_PMOS_Y = 8.3

# PMOS row, left to right: dummy, LNA units, isense copies and the replica in the middle
LNA_PMOS_ROW = ["dummy", "lna", "lna", "lna", "isense", "lna", "replica", "lna", "isense",
                "lna", "lna", "lna", "dummy"]
LNA_NMOS_ROW = ["dummy", "lna", "lna", "lna", "lna", "replica", "lna", "lna", "lna", "lna", "dummy"]

# Metal3 risers between C3 and the rows
LNA_NGATE_X = 77.2
LNA_PGATE_X = 78.6
LNA_VBP_X = 80.0
LNA_OUT_X = 81.4

# horizontal lines
LNA_VSS_STRAP = (0.0, 3.5)
LNA_NGATE_LINE = (LNA_NMOS_Y - 0.52, LNA_NMOS_Y - 0.20)
LNA_OUT_BUS = (7.3, 7.8)
LNA_PGATE_LINE = (LNA_PMOS_Y + 2.60, LNA_PMOS_Y + 2.92)
LNA_VBP_LINE = (LNA_PMOS_Y + 3.40, LNA_PMOS_Y + 3.80)
LNA_VREP_LINE = (LNA_PMOS_Y + 4.30, LNA_PMOS_Y + 5.00)
LNA_VLNA_STRAP = (LNA_PMOS_Y + 5.20, LNA_PMOS_Y + 7.30)
LNA_ISENSE_LINE = (LNA_PMOS_Y + 0.60, LNA_PMOS_Y + 1.00)

# capacitors (MIM origins) and resistors
LNA_CAP_Y = 4.6
LNA_C1_X = 1.2
LNA_C2_X = 12.0
LNA_C3_X = 45.5
LNA_RES_X = 83.1
LNA_R2_Y = 18.2
LNA_RF_Y = 19.5
LNA_RF_PITCH = 1.4

LNA_WIDTH = 134.0


def lna_wire_x(cell, metal, x, y1, y2, width):
    rect(cell, metal, x - width / 2, y1, x + width / 2, y2)


def lna_wire_y(cell, metal, y, x1, x2, width):
    rect(cell, metal, x1, y - width / 2, x2, y + width / 2)


def lna_nmos_unit(cell, kind, x, y):
    """One ng=2 NMOS with its gate bar below the active, sources down to the vss strap."""
    params = LNA_NMOS_REPLICA if kind == "replica" else LNA_NMOS
    height = float(params["ws"][:-1])
    device(cell, "nmos", params, x, y)

    # gate bar, contact and pad
    rect(cell, "GatPoly", x + 0.34, y - 0.54, x + 1.22, y - 0.18)
    rect(cell, "Cont", x + 0.70, y - 0.44, x + 0.86, y - 0.28)
    rect(cell, "Metal1", x + 0.60, y - 0.52, x + 0.96, y - 0.20)

    # sources to the vss strap
    for strip in (0.07, 1.33):
        rect(cell, "Metal1", x + strip, LNA_VSS_STRAP[1], x + strip + 0.16, y)

    center = x + 0.78
    if kind == "lna":
        via(cell, "Metal1", "Metal2", center, y - 0.36)
        rect(cell, "Metal1", x + 0.70, y + height, x + 0.86, LNA_OUT_BUS[0])
    elif kind == "replica":
        # diode connection through the gate pad, vbp leaves upwards on Metal2
        rect(cell, "Metal1", x + 0.70, y - 0.20, x + 0.86, y)
        via(cell, "Metal1", "Metal2", center, y + height - 0.55)
    else:
        rect(cell, "Metal1", x + 0.70, y - 0.20, x + 0.86, y)
        rect(cell, "Metal1", x + 0.60, LNA_VSS_STRAP[1], x + 0.96, y - 0.52)
    return center


def lna_pmos_unit(cell, kind, x, y):
    """One ng=4 PMOS with its gate bar above the active, drains down and sources up."""
    device(cell, "pmos", LNA_PMOS, x, y)

    # gate bar, two contacts and pads
    rect(cell, "GatPoly", x + 0.34, y + 2.58, x + 2.48, y + 2.94)
    pads = (0.78, 2.04)
    for pad in pads:
        rect(cell, "Cont", x + pad - 0.08, y + 2.68, x + pad + 0.08, y + 2.84)
        rect(cell, "Metal1", x + pad - 0.18, y + 2.60, x + pad + 0.18, y + 2.92)

    # sources up to the connector above the gate lines
    top = LNA_PMOS_Y + (7.30 if kind in ("lna", "dummy") else 6.10)
    for strip in (0.07, 1.33, 2.59):
        rect(cell, "Metal1", x + strip, y + 2.4, x + strip + 0.16, LNA_PMOS_Y + 4.10)
    rect(cell, "Metal1", x + 0.07, LNA_PMOS_Y + 4.10, x + 2.75, top)

    if kind == "lna":
        for pad in pads:
            via(cell, "Metal1", "Metal2", x + pad, y + 2.76)
        for strip in (0.70, 1.96):
            rect(cell, "Metal1", x + strip, LNA_OUT_BUS[1], x + strip + 0.16, y)
    elif kind == "dummy":
        rect(cell, "Metal1", x + 0.07, y + 2.60, x + 2.75, y + 2.92)
        for strip in (0.70, 1.96):
            rect(cell, "Metal1", x + strip, y + 2.4, x + strip + 0.16, y + 2.60)
    else:
        # gate risers to the vbp line
        for pad in pads:
            rect(cell, "Metal1", x + pad - 0.18, y + 2.60, x + pad + 0.18, LNA_VBP_LINE[1])
            via(cell, "Metal1", "Metal2", x + pad, y + 3.60)
        # drains joined on Metal2 inside the active
        for strip in (0.78, 2.04):
            via(cell, "Metal1", "Metal2", x + strip, y + 0.80)
        rect(cell, "Metal2", x + 0.63, LNA_ISENSE_LINE[0], x + 2.19, LNA_ISENSE_LINE[1])
        if kind == "replica":
            for strip in (0.70, 1.96):
                rect(cell, "Metal1", x + strip, y + 2.4, x + strip + 0.16, y + 2.60)
        else:
            via(cell, "Metal2", "Metal3", x + 1.41, y + 0.80)
        # vrep taps on the source connector
        via(cell, "Metal1", "Metal2", x + 1.41, sum(LNA_VREP_LINE) / 2, columns=5, rows=2)
    if kind in ("lna", "dummy"):
        via(cell, "Metal1", "Metal3", x + 1.41, LNA_PMOS_Y + 5.80, columns=5, rows=2)


def lna_rows(cell):
    # NMOS row and substrate ties
    nmos_drains = {}
    for index, kind in enumerate(LNA_NMOS_ROW):
        nmos_drains[index] = lna_nmos_unit(cell, kind, LNA_NMOS_X + index * LNA_NMOS_PITCH, LNA_NMOS_Y)
    row_left = LNA_NMOS_X - 0.5
    # the strap runs over the last unit's vss via pad: a pad left beside the 3 um strap
    # breaks the wide-line space (M1.e)
    row_right = LNA_NMOS_X + (len(LNA_NMOS_ROW) - 1) * LNA_NMOS_PITCH + LNA_NMOS_VSS_VIA_X + 0.56
    rect(cell, "Metal1", row_left, 0.5, row_right, LNA_VSS_STRAP[1])
    for index in range(len(LNA_NMOS_ROW)):
        x = LNA_NMOS_X + index * LNA_NMOS_PITCH
        device(cell, "ptap1", {"w": "1u", "l": "0.78u"}, x + 0.28, 0.9)
        via(cell, "Metal1", "Metal3", x + LNA_NMOS_VSS_VIA_X, 2.5, columns=3, rows=3)

    # ngate line from the C3 riser to the last LNA unit
    last = LNA_NMOS_X + (len(LNA_NMOS_ROW) - 2) * LNA_NMOS_PITCH + 1.2
    rect(cell, "Metal2", LNA_NGATE_X - 0.2, LNA_NGATE_LINE[0], last, LNA_NGATE_LINE[1])

    # PMOS row in one well
    for index, kind in enumerate(LNA_PMOS_ROW):
        lna_pmos_unit(cell, kind, LNA_PMOS_X + index * LNA_PMOS_PITCH, LNA_PMOS_Y)
    pmos_right = LNA_PMOS_X + (len(LNA_PMOS_ROW) - 1) * LNA_PMOS_PITCH + 2.82
    for index in (0, 2, 5, 7, 10, 12):
        device(cell, "ntap1", {"w": "1u", "l": "1u"}, LNA_PMOS_X + index * LNA_PMOS_PITCH + 0.91,
               LNA_PMOS_Y + 6.30)
    rect(cell, "NWell", LNA_PMOS_X - 0.4, LNA_PMOS_Y - 0.4, pmos_right + 0.4, LNA_PMOS_Y + 7.8)

    # vbp between the replica pair
    replica_x = nmos_drains[LNA_NMOS_ROW.index("replica")]
    lna_wire_x(cell, "Metal2", replica_x, LNA_NMOS_Y + 2.0, LNA_PMOS_Y + 1.0, 0.3)

    # out bus and its port
    port_x = pmos_right + 1.0
    rect(cell, "Metal1", LNA_OUT_X - 0.2, LNA_OUT_BUS[0], port_x + 0.4, LNA_OUT_BUS[1])
    via(cell, "Metal1", "Metal3", LNA_OUT_X, sum(LNA_OUT_BUS) / 2, columns=1, rows=2)
    via(cell, "Metal1", "Metal3", port_x, sum(LNA_OUT_BUS) / 2, columns=1, rows=2)
    rect(cell, "Metal3", port_x - 0.2, LNA_OUT_BUS[0], LNA_WIDTH, LNA_OUT_BUS[1])

    # gate lines
    last_lna = LNA_PMOS_X + (len(LNA_PMOS_ROW) - 2) * LNA_PMOS_PITCH + 2.3
    rect(cell, "Metal2", LNA_PGATE_X - 0.2, LNA_PGATE_LINE[0], last_lna, LNA_PGATE_LINE[1])
    via(cell, "Metal2", "Metal3", LNA_PGATE_X, sum(LNA_PGATE_LINE) / 2)
    rect(cell, "Metal2", LNA_VBP_X - 0.2, LNA_VBP_LINE[0], port_x + 0.3, LNA_VBP_LINE[1])
    via(cell, "Metal2", "Metal3", LNA_VBP_X, sum(LNA_VBP_LINE) / 2)
    via(cell, "Metal2", "Metal3", port_x, sum(LNA_VBP_LINE) / 2)
    rect(cell, "Metal3", port_x - 0.2, LNA_VBP_LINE[0], LNA_WIDTH, LNA_VBP_LINE[1])

    # isense line across the copies, out to the bottom edge under the next LNA unit
    isense_first = LNA_PMOS_X + LNA_PMOS_ROW.index("isense") * LNA_PMOS_PITCH + 1.41
    isense_last = LNA_PMOS_X + (len(LNA_PMOS_ROW) - 1 - LNA_PMOS_ROW[::-1].index("isense")) \
        * LNA_PMOS_PITCH + 1.41
    rect(cell, "Metal3", isense_first - 0.3, LNA_ISENSE_LINE[0], isense_last + 0.3, LNA_ISENSE_LINE[1])
    isense_x = isense_first + LNA_PMOS_PITCH
    via(cell, "Metal3", "Metal4", isense_x, sum(LNA_ISENSE_LINE) / 2, columns=2, rows=1)
    rect(cell, "Metal4", isense_x - 0.5, 0.0, isense_x + 0.5, LNA_ISENSE_LINE[1])

    # vrep line to its riser past the row end
    vrep_x = pmos_right + 2.6
    rect(cell, "Metal2", isense_first - 1.2, LNA_VREP_LINE[0], vrep_x + 0.5, LNA_VREP_LINE[1])
    via(cell, "Metal2", "Metal4", vrep_x, sum(LNA_VREP_LINE) / 2, columns=2, rows=2)
    rect(cell, "Metal4", vrep_x - 0.75, 0.0, vrep_x + 0.75, LNA_VREP_LINE[1])

    # vlna strap and its riser over the first dummy
    rect(cell, "Metal3", LNA_PMOS_X, LNA_VLNA_STRAP[0], pmos_right, LNA_VLNA_STRAP[1])
    vlna_x = LNA_PMOS_X + 1.41
    via(cell, "Metal3", "Metal4", vlna_x, LNA_VLNA_STRAP[0] + 0.5, columns=4, rows=2)
    rect(cell, "Metal4", vlna_x - 1.0, 0.0, vlna_x + 1.0, LNA_VLNA_STRAP[1])

    # vss strap along the bottom edge
    rect(cell, "Metal3", 0.0, LNA_VSS_STRAP[0], LNA_WIDTH, LNA_VSS_STRAP[1])

    return {
        "out": [("Metal3", port_x - 0.2, LNA_OUT_BUS[0], LNA_WIDTH, LNA_OUT_BUS[1])],
        "vbp": [("Metal3", port_x - 0.2, LNA_VBP_LINE[0], LNA_WIDTH, LNA_VBP_LINE[1])],
        "vss": [("Metal3", 0.0, LNA_VSS_STRAP[0], LNA_WIDTH, LNA_VSS_STRAP[1])],
        "vlna": [("Metal4", vlna_x - 1.0, 0.0, vlna_x + 1.0, LNA_VLNA_STRAP[1])],
        "vrep": [("Metal4", vrep_x - 0.75, 0.0, vrep_x + 0.75, LNA_VREP_LINE[1])],
        "isense": [("Metal4", isense_x - 0.5, 0.0, isense_x + 0.5, LNA_ISENSE_LINE[1])],
    }


def lna_resistors(cell):
    # R2 on the bottom of the band, both ends on the left
    device(cell, "rppd", LNA_R2, LNA_RES_X, LNA_R2_Y, rotation=3)
    end_x = LNA_RES_X - 0.28
    vbp_y = LNA_R2_Y - 0.25
    pgate_y = LNA_R2_Y - 0.93
    lna_wire_y(cell, "Metal1", vbp_y, LNA_VBP_X - 0.2, end_x + 0.15, 0.4)
    lna_wire_y(cell, "Metal1", pgate_y, LNA_PGATE_X - 0.2, end_x + 0.15, 0.4)
    via(cell, "Metal1", "Metal3", LNA_VBP_X, vbp_y)
    via(cell, "Metal1", "Metal3", LNA_PGATE_X, pgate_y)
    lna_wire_x(cell, "Metal3", LNA_VBP_X, sum(LNA_VBP_LINE) / 2 - 0.2, vbp_y + 0.2, 0.4)
    lna_wire_x(cell, "Metal3", LNA_PGATE_X, sum(LNA_PGATE_LINE) / 2 - 0.2, pgate_y + 0.2, 0.4)

    # Rf as six segments folded in a serpentine, out on the lowest and ngate on the highest
    left = LNA_RES_X - 0.20
    right = LNA_RES_X + 49.20
    for index in range(6):
        device(cell, "rsil", LNA_RF_SEGMENT, LNA_RES_X, LNA_RF_Y + index * LNA_RF_PITCH, rotation=3)
    for index in range(5):
        x = right if index % 2 == 0 else left
        y1 = LNA_RF_Y + index * LNA_RF_PITCH - 0.48
        rect(cell, "Metal1", x - 0.13, y1, x + 0.13, y1 + LNA_RF_PITCH + 0.46)
    out_y = LNA_RF_Y - 0.25
    ngate_y = LNA_RF_Y + 5 * LNA_RF_PITCH - 0.25
    lna_wire_y(cell, "Metal1", out_y, LNA_OUT_X - 0.2, left + 0.13, 0.4)
    lna_wire_y(cell, "Metal1", ngate_y, LNA_NGATE_X - 0.2, left + 0.13, 0.4)
    via(cell, "Metal1", "Metal3", LNA_OUT_X, out_y)
    lna_wire_x(cell, "Metal3", LNA_OUT_X, sum(LNA_OUT_BUS) / 2 - 0.2, out_y + 0.2, 0.4)

    # The ngate end of Rf is fed from the C3 top plate on TopMetal1, which spares a long Metal3 riser.
    via(cell, "Metal1", "TopMetal1", LNA_NGATE_X, ngate_y)
    rect(cell, "TopMetal1", LNA_C3_X + 29.0, ngate_y - 0.82, LNA_NGATE_X + 0.82, ngate_y + 0.82)


def lna_capacitors(cell):
    device(cell, "cmim", {"w": "8u", "l": "8u"}, LNA_C1_X, LNA_CAP_Y)
    device(cell, "cmim", {"w": "30u", "l": "30u"}, LNA_C2_X, LNA_CAP_Y)
    device(cell, "cmim", {"w": "30u", "l": "30u"}, LNA_C3_X, LNA_CAP_Y)

    # C1 bottom plate down to the vss strap
    rect(cell, "Metal5", LNA_C1_X + 2.3, 1.0, LNA_C1_X + 5.8, LNA_CAP_Y)
    via(cell, "Metal3", "Metal5", LNA_C1_X + 4.05, 1.8, columns=3, rows=3)

    # rfin joins the C1 and C2 top plates and leaves on Metal4 at the left edge
    rfin_x = LNA_C1_X + 4.0
    rfin_y = 20.0
    rect(cell, "TopMetal1", rfin_x - 1.0, LNA_CAP_Y + 7.0, rfin_x + 1.0, rfin_y + 1.0)
    rect(cell, "TopMetal1", rfin_x - 1.0, rfin_y - 1.0, LNA_C2_X + 2.0, rfin_y + 1.0)
    via(cell, "Metal4", "TopMetal1", rfin_x, rfin_y)
    rect(cell, "Metal4", 0.0, rfin_y - 0.5, rfin_x + 0.3, rfin_y + 0.5)

    # C2 bottom plate to the C3 top plate, both ngate
    link_x = LNA_C3_X - 1.3
    link_y = LNA_CAP_Y + 1.6
    rect(cell, "Metal5", LNA_C2_X + 29.9, link_y - 0.7, link_x + 0.31, link_y + 0.7)
    via(cell, "Metal5", "TopMetal1", link_x, link_y)
    rect(cell, "TopMetal1", link_x - 0.82, link_y - 1.0, LNA_C3_X + 1.5, link_y + 1.0)

    # C3 top plate to the ngate riser, bottom plate to the pgate riser
    rect(cell, "TopMetal1", LNA_C3_X + 29.0, link_y - 1.0, LNA_NGATE_X + 0.82, link_y + 1.0)
    via(cell, "Metal3", "TopMetal1", LNA_NGATE_X, link_y)
    lna_wire_x(cell, "Metal3", LNA_NGATE_X, sum(LNA_NGATE_LINE) / 2 - 0.2, link_y + 0.2, 0.4)
    via(cell, "Metal2", "Metal3", LNA_NGATE_X, sum(LNA_NGATE_LINE) / 2)
    pgate_y = sum(LNA_PGATE_LINE) / 2
    rect(cell, "Metal5", LNA_C3_X + 30.0, pgate_y - 0.35, LNA_PGATE_X + 0.31, pgate_y + 0.35)
    via(cell, "Metal3", "Metal5", LNA_PGATE_X, pgate_y)

    return {"rfin": [("Metal4", 0.0, rfin_y - 0.5, rfin_x + 0.3, rfin_y + 0.5)]}


def draw_lna_block(layout):
    cell = layout.create_cell("lna_block")
    pins = lna_rows(cell)
    lna_resistors(cell)
    pins.update(lna_capacitors(cell))
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0 or box.right != um(LNA_WIDTH):
        fail("lna_block outline is %s, expected its corner at the origin and width %g"
             % (box.to_dtype(layout.dbu), LNA_WIDTH))
    pins = {net: [(metal,) + tuple(round(value, 3) for value in corners) for metal, *corners in shapes]
            for net, shapes in pins.items()}
    return cell, pins


# mixer core block of rfcore

MIXER_CORE_WIDTH = 76.0
MIXER_CORE_HEIGHT = 50.0


def mixer_core_strap(cell, metal, x1, y1, x2, y2):
    rect(cell, metal, x1, y1, x2, y2)
    return (metal, round(min(x1, x2), 3), round(min(y1, y2), 3), round(max(x1, x2), 3), round(max(y1, y2), 3))


def mixer_core_gate_bar(cell, x1, x2, y, fingers):
    """GatPoly bar at y..y+0.36 joining finger ends, one contact over each finger."""
    rect(cell, "GatPoly", x1 - 0.1, y, x2 + 0.1, y + 0.36)
    for finger_x in fingers:
        rect(cell, "Cont", finger_x - 0.08, y + 0.10, finger_x + 0.08, y + 0.26)


def mixer_core_fingers(x, count, length=0.25):
    return [x + 0.34 + length / 2 + 0.63 * index for index in range(count)]


def mixer_core_strips(x, count):
    """Metal1 strip x ranges of a PCell with count fingers (first is a source)."""
    return [(x + 0.07 + 0.63 * index, x + 0.23 + 0.63 * index) for index in range(count + 1)]


def draw_mixer_core(layout):
    cell = layout.create_cell("mixer_core")
    width = MIXER_CORE_WIDTH
    height = MIXER_CORE_HEIGHT
    pins = {}

    # supply straps
    pins["vss"] = [mixer_core_strap(cell, "Metal3", 0, 0, width, 3.0)]
    pins["vmix"] = [mixer_core_strap(cell, "Metal3", 0, height - 3.0, width, height)]

    # Rf: ten rsil rows, chained so that both free ends are on the top two rows
    rf_left = 2.0
    rf_length = 71.5
    rf_bottom = 4.0
    rf_pitch = 1.2
    for row in range(10):
        y = rf_bottom + row * rf_pitch
        device(cell, "rsil", {"w": "0.5u", "l": "71.5u"}, rf_left + rf_length, y, rotation=1)
    left_end = (rf_left - 0.33, rf_left - 0.07)
    right_end = (rf_left + rf_length + 0.07, rf_left + rf_length + 0.33)
    left_tracks = (rf_left - 0.2, rf_left - 0.9)
    right_tracks = (rf_left + rf_length + 0.2, rf_left + rf_length + 0.9)
    rect(cell, "Metal1", left_end[0], rf_bottom + 0.02, left_end[1], rf_bottom + rf_pitch + 0.48)
    jumps = [("left", 9, 7, 0), ("left", 5, 3, 0), ("left", 6, 8, 1), ("left", 2, 4, 1),
             ("right", 7, 5, 0), ("right", 3, 1, 0), ("right", 4, 6, 1), ("right", 0, 2, 1)]
    for side, first, second, track in jumps:
        x = (left_tracks if side == "left" else right_tracks)[track]
        end = left_end if side == "left" else right_end
        ys = [rf_bottom + row * rf_pitch + 0.25 for row in (first, second)]
        for y in ys:
            if track:
                rect(cell, "Metal1", min(x - 0.15, end[0]), y - 0.23, max(x + 0.15, end[1]), y + 0.23)
            via(cell, "Metal1", "Metal2", x, y)
        rect(cell, "Metal2", x - 0.15, min(ys) - 0.1, x + 0.15, max(ys) + 0.1)
    rf_gn_y = rf_bottom + 8 * rf_pitch + 0.25
    rf_cs_y = rf_bottom + 9 * rf_pitch + 0.25

    # capacitors: C2 (gp) at the left, C1 (gn) next to the transistors
    cap_y = 17.5
    c2_x = 3.0
    c1_x = 25.5
    device(cell, "cmim", {"w": "20u", "l": "20u"}, c2_x, cap_y)
    device(cell, "cmim", {"w": "20u", "l": "20u"}, c1_x, cap_y)

    # rf on TopMetal1 across both top plates, down to Metal3 at the left edge
    rf_y = 31.0
    rect(cell, "TopMetal1", 0.1, rf_y - 1.5, c2_x + 1.0, rf_y + 1.5)
    rect(cell, "TopMetal1", c2_x + 19.0, rf_y - 1.5, c1_x + 1.0, rf_y + 1.5)
    via(cell, "Metal3", "TopMetal1", 0.92, rf_y)
    pins["rf"] = [mixer_core_strap(cell, "Metal3", 0, rf_y - 0.4, 1.2, rf_y + 0.4)]

    # transistor column
    x0 = 50.0
    mn_y = 17.6
    pair_y = 22.3
    mb_y = 27.0
    spine_x = 48.9

    # transconductor MN1..MN8
    mn_pitch = 2.0
    for index in range(8):
        device(cell, "nmos", {"w": "4.8u", "ws": "2.4u", "l": "0.25u", "ng": "2"}, x0 + index * mn_pitch, mn_y)
    mn_right = x0 + 7 * mn_pitch + 1.56
    for index in range(8):
        x = x0 + index * mn_pitch
        mixer_core_gate_bar(cell, x + 0.34, x + 1.22, mn_y + 2.58, mixer_core_fingers(x, 2))
    gn_bar = (mn_y + 2.62, mn_y + 2.90)
    rect(cell, "Metal1", 46.85, gn_bar[0], right_end[1], gn_bar[1])
    vss_bar = (mn_y - 0.55, mn_y - 0.25)
    rect(cell, "Metal1", x0 - 1.32, vss_bar[0], mn_right + 1.5, vss_bar[1])
    mn_cs_y = mn_y + 1.2
    for index in range(8):
        x = x0 + index * mn_pitch
        strips = mixer_core_strips(x, 2)
        for strip in (strips[0], strips[2]):
            rect(cell, "Metal1", strip[0], vss_bar[0], strip[1], mn_y)
        via(cell, "Metal1", "Metal2", (strips[1][0] + strips[1][1]) / 2, mn_cs_y)
    rect(cell, "Metal2", spine_x - 0.15, mn_cs_y - 0.1, right_end[1], mn_cs_y + 0.1)

    # substrate ties and vss down to the strap
    device(cell, "ptap1", {"w": "1u", "l": "0.78u"}, x0 - 1.4, mn_y - 0.85)
    device(cell, "ptap1", {"w": "1u", "l": "0.78u"}, mn_right + 0.5, mn_y - 0.85)
    for x in (x0 + 3.0, x0 + 9.0, x0 + 14.0):
        via(cell, "Metal1", "Metal3", x, (vss_bar[0] + vss_bar[1]) / 2)
        rect(cell, "Metal3", x - 0.3, 1.5, x + 0.3, vss_bar[1])

    # Rf ends: cs on the top row next to the MN drains, gn on the bottom row
    rect(cell, "Metal1", right_end[0], rf_cs_y - 0.23, right_end[1], mn_cs_y + 0.1)
    via(cell, "Metal1", "Metal2", right_end[0] + 0.13, mn_cs_y)
    gn_x = right_tracks[1]
    rect(cell, "Metal1", right_end[0], rf_gn_y - 0.23, gn_x + 0.15, rf_gn_y + 0.23)
    gn_top = (gn_bar[0] + gn_bar[1]) / 2
    rect(cell, "Metal1", right_end[0], gn_bar[0], gn_x + 0.15, gn_bar[1])
    via(cell, "Metal1", "Metal2", gn_x, rf_gn_y)
    via(cell, "Metal1", "Metal2", gn_x, gn_top)
    rect(cell, "Metal2", gn_x - 0.15, rf_gn_y - 0.1, gn_x + 0.15, gn_top + 0.1)

    # gn to the bottom plate of C1
    gn_via_x = 47.0
    gn_y = (gn_bar[0] + gn_bar[1]) / 2
    rect(cell, "Metal5", c1_x + 20.5, gn_y - 0.45, gn_via_x + 0.45, gn_y + 0.45)
    via(cell, "Metal1", "Metal5", gn_via_x, gn_y)

    # switching pair A B B A: Xsp at the ends, Xsn in the middle
    pair_pitch = 3.4
    pair_x = [x0 + index * pair_pitch for index in range(4)]
    pair_net = ["p", "n", "n", "p"]
    for x in pair_x:
        device(cell, "nmos", {"w": "11u", "ws": "2.75u", "l": "0.25u", "ng": "4"}, x, pair_y)
    pair_cs_bar = (pair_y + 2.97, pair_y + 3.27)
    rect(cell, "Metal1", spine_x - 0.15, pair_cs_bar[0], pair_x[3] + 2.75, pair_cs_bar[1])
    ifp_y = pair_y + 0.7
    ifn_y = pair_y + 1.9
    for x, net in zip(pair_x, pair_net):
        strips = mixer_core_strips(x, 4)
        for strip in strips[0::2]:
            rect(cell, "Metal1", strip[0], pair_y + 2.75, strip[1], pair_cs_bar[1])
        for strip in strips[1::2]:
            via(cell, "Metal1", "Metal2", (strip[0] + strip[1]) / 2, ifp_y if net == "p" else ifn_y)
    gate_y = pair_y - 0.54
    glop_y = pair_y - 0.9
    for x in (pair_x[0], pair_x[3]):
        mixer_core_gate_bar(cell, x + 0.34, x + 2.48, gate_y, mixer_core_fingers(x, 4))
        rect(cell, "Metal1", x + 0.30, pair_y - 1.05, x + 2.52, pair_y - 0.22)
        via(cell, "Metal1", "Metal2", x + 1.41, glop_y)
    mixer_core_gate_bar(cell, pair_x[1] + 0.34, pair_x[2] + 2.48, gate_y,
                        mixer_core_fingers(pair_x[1], 4) + mixer_core_fingers(pair_x[2], 4))
    rect(cell, "Metal1", pair_x[1] + 0.30, pair_y - 0.5, pair_x[2] + 2.52, pair_y - 0.22)

    # end dummies on vss, spaced like the pair
    tie_y = pair_y - 0.36
    dummy_x = [pair_x[0] - 0.58 - 1.56, pair_x[3] + 2.82 + 0.58]
    for x in dummy_x:
        device(cell, "nmos", {"w": "5.5u", "ws": "2.75u", "l": "0.25u", "ng": "2"}, x, pair_y)
        mixer_core_gate_bar(cell, x + 0.34, x + 1.22, gate_y, mixer_core_fingers(x, 2))
        rect(cell, "Metal1", x - 0.1, pair_y - 0.5, x + 1.66, pair_y - 0.22)
        for strip in mixer_core_strips(x, 2):
            rect(cell, "Metal1", strip[0], pair_y - 0.3, strip[1], pair_y + 0.1)
    left_tie_x = dummy_x[0] + 0.09
    via(cell, "Metal1", "Metal2", left_tie_x, tie_y)
    via(cell, "Metal1", "Metal2", left_tie_x, (vss_bar[0] + vss_bar[1]) / 2)
    rect(cell, "Metal2", left_tie_x - 0.15, (vss_bar[0] + vss_bar[1]) / 2 - 0.1, left_tie_x + 0.15, tie_y + 0.1)
    rect(cell, "Metal1", left_tie_x - 0.15, vss_bar[0], x0 - 1.3, vss_bar[1])
    right_tie_x = x0 + 14.0
    via(cell, "Metal1", "Metal3", right_tie_x, tie_y)
    rect(cell, "Metal3", right_tie_x - 0.3, vss_bar[0], right_tie_x + 0.3, tie_y + 0.2)

    # switch gates to the right edge: glop on Metal2 then Metal3, glon on Metal4
    glop_via_x = width - 1.2
    rect(cell, "Metal2", pair_x[0] + 1.26, glop_y - 0.1, glop_via_x + 0.15, glop_y + 0.1)
    via(cell, "Metal2", "Metal3", glop_via_x, glop_y)
    pins["glop"] = [mixer_core_strap(cell, "Metal3", glop_via_x - 0.15, glop_y - 0.3, width, glop_y + 0.3)]
    glon_y = pair_y - 0.36
    glon_via_x = pair_x[2] - 0.3
    via(cell, "Metal1", "Metal4", glon_via_x, glon_y)
    pins["glon"] = [mixer_core_strap(cell, "Metal4", glon_via_x - 0.15, glon_y - 0.2, width, glon_y + 0.2)]

    # bleeder MB1..MB4 in one n-well on vmix
    mb_count = 4
    mb_pitch = 3.4
    for index in range(mb_count):
        device(cell, "pmos", {"w": "9.6u", "ws": "2.4u", "l": "0.25u", "ng": "4"}, x0 + index * mb_pitch, mb_y)
    mb_right = x0 + (mb_count - 1) * mb_pitch + 2.82
    for index in range(mb_count):
        x = x0 + index * mb_pitch
        mixer_core_gate_bar(cell, x + 0.34, x + 2.48, mb_y - 0.54, mixer_core_fingers(x, 4))
    gp_y = mb_y - 0.36
    rect(cell, "Metal1", x0 + 0.30, mb_y - 0.5, mb_right - 0.30, mb_y - 0.22)
    vmix_bar = (mb_y + 2.62, mb_y + 2.92)
    # the bar runs on past the bleeder to the IF loads' vmix ends
    load_x = [64.0 + 2.4 * index for index in range(4)]
    rect(cell, "Metal1", x0 - 1.62, vmix_bar[0], load_x[1] + 1.42, vmix_bar[1])
    mb_cs_y = mb_y + 1.2
    for index in range(mb_count):
        strips = mixer_core_strips(x0 + index * mb_pitch, 4)
        for strip in strips[0::2]:
            rect(cell, "Metal1", strip[0], mb_y + 2.4, strip[1], vmix_bar[1])
        for strip in strips[1::2]:
            via(cell, "Metal1", "Metal2", (strip[0] + strip[1]) / 2, mb_cs_y)
    rect(cell, "Metal2", spine_x - 0.15, mb_cs_y - 0.1, mb_right - 0.6, mb_cs_y + 0.1)
    for tap_x in (x0 - 1.7, mb_right + 0.48):
        device(cell, "ntap1", {"w": "1u", "l": "1u"}, tap_x, mb_y + 0.6)
        rect(cell, "Metal1", tap_x + 0.08, mb_y + 1.5, tap_x + 0.92, vmix_bar[1])
    rect(cell, "pSD", x0 - 0.18, mb_y - 0.3, mb_right + 0.18, mb_y + 2.7)
    rect(cell, "NWell", x0 - 2.1, mb_y - 0.35, mb_right + 1.9, vmix_bar[1] + 0.2)
    for x in (x0 + 5.0, x0 + 12.0):
        via(cell, "Metal1", "Metal3", x, (vmix_bar[0] + vmix_bar[1]) / 2)
        rect(cell, "Metal3", x - 0.3, vmix_bar[0] + 0.05, x + 0.3, height - 1.5)

    # cs spine joining the three rows
    rect(cell, "Metal3", spine_x - 0.3, mn_cs_y - 0.2, spine_x + 0.3, mb_cs_y + 0.2)
    via(cell, "Metal2", "Metal3", spine_x, mn_cs_y)
    via(cell, "Metal1", "Metal3", spine_x, (pair_cs_bar[0] + pair_cs_bar[1]) / 2)
    via(cell, "Metal2", "Metal3", spine_x, mb_cs_y)

    # gp: C2 bottom plate to the MB gates on Metal2 under C1
    gp_via_x = c2_x + 21.0
    rect(cell, "Metal5", c2_x + 20.5, gp_y - 0.45, gp_via_x + 0.45, gp_y + 0.45)
    via(cell, "Metal2", "Metal5", gp_via_x, gp_y)
    rect(cell, "Metal2", gp_via_x - 0.15, gp_y - 0.1, x0 + 1.05, gp_y + 0.1)
    via(cell, "Metal1", "Metal2", x0 + 0.9, gp_y)

    # R2 from vbp at the left edge to the top of C2
    r2_y = 39.3
    r2_right = 17.5
    device(cell, "rhigh", {"w": "0.5u", "l": "15u", "b": "0"}, r2_right, r2_y, rotation=1)
    r2_end_y = r2_y + 0.25
    rect(cell, "Metal5", r2_right - 0.3, cap_y + 20.5, r2_right + 0.8, r2_end_y + 0.45)
    via(cell, "Metal1", "Metal5", r2_right + 0.28, r2_end_y)
    vbp_x = r2_right - 15.0 - 0.28
    via(cell, "Metal1", "Metal3", vbp_x, r2_end_y)
    pins["vbp"] = [mixer_core_strap(cell, "Metal3", 0, r2_end_y - 0.3, vbp_x + 0.15, r2_end_y + 0.3)]

    # IF loads R3a R4a R4b R3b, vmix at the bottom of the a halves
    load_y = 31.8
    load_length = 17.14
    for x in load_x:
        device(cell, "rppd", {"w": "1u", "l": "%gu" % load_length, "b": "0"}, x, load_y)
    bottom_end = (load_y - 0.43, load_y - 0.13)
    top_end = (load_y + load_length + 0.13, load_y + load_length + 0.43)
    for x in load_x[:2]:
        rect(cell, "Metal1", x + 0.02, vmix_bar[0] + 0.1, x + 0.98, bottom_end[1])
    rect(cell, "Metal1", load_x[1] + 0.02, top_end[0], load_x[2] + 0.98, top_end[1])
    top_y = (top_end[0] + top_end[1]) / 2
    for x in (load_x[0], load_x[3]):
        via(cell, "Metal1", "Metal2", x + 0.5, top_y)
    rect(cell, "Metal2", load_x[0] + 0.35, top_y - 0.1, load_x[3] + 0.65, top_y + 0.1)

    # ifp and ifn from the loads down to the pair and out to the right edge
    bottom_y = (bottom_end[0] + bottom_end[1]) / 2
    ifn_x = load_x[2] + 0.5
    ifp_x = load_x[3] + 0.5
    rect(cell, "Metal2", pair_x[0] + 0.63, ifp_y - 0.14, ifp_x + 0.15, ifp_y + 0.14)
    rect(cell, "Metal2", pair_x[1] + 0.63, ifn_y - 0.14, ifn_x + 0.15, ifn_y + 0.14)
    for x, y in ((ifp_x, ifp_y), (ifn_x, ifn_y)):
        via(cell, "Metal2", "Metal3", x, y)
        via(cell, "Metal1", "Metal3", x, bottom_y)
        rect(cell, "Metal3", x - 0.25, y - 0.15, x + 0.25, bottom_y + 0.15)
    ifp_port_y = 26.4
    pins["ifp"] = [mixer_core_strap(cell, "Metal3", ifp_x - 0.25, ifp_port_y - 0.4, width, ifp_port_y + 0.4)]
    ifn_port_y = 28.0
    via(cell, "Metal3", "Metal4", ifn_x, ifn_port_y)
    pins["ifn"] = [mixer_core_strap(cell, "Metal4", ifn_x - 0.3, ifn_port_y - 0.4, width, ifn_port_y + 0.4)]

    return cell, pins


def mixer_servo_mos(cell, kind, w, l, x, y):
    """Single-finger MOS with its origin at (x, y); returns the source, gate and drain x."""
    device(cell, kind, {"w": "%gu" % w, "ws": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, y)
    return {"s": x + 0.15, "g": x + 0.34 + l / 2, "d": x + 0.53 + l, "l": l,
            "bottom": y, "top": y + w}


def mixer_servo_gate(cell, mos, y_line, up):
    """Poly from the gate end to a contact at y_line; the M1 line over it is drawn by the caller."""
    x = mos["g"]
    half = mos["l"] / 2
    y_end = mos["top"] + 0.18 if up else mos["bottom"] - 0.18
    rect(cell, "GatPoly", x - half, y_end, x + half, y_line)
    pad = max(half, 0.15)
    rect(cell, "GatPoly", x - pad, y_line - 0.15, x + pad, y_line + 0.15)
    rect(cell, "Cont", x - 0.08, y_line - 0.08, x + 0.08, y_line + 0.08)


def mixer_servo_stub(cell, x, y1, y2):
    rect(cell, "Metal2", x - 0.1, y1, x + 0.1, y2)


def mixer_servo_drop(cell, x, y_from, y_to):
    """M2 stub from a via on Metal1 at y_from to a via onto an M3 track at y_to."""
    via(cell, "Metal1", "Metal2", x, y_from)
    mixer_servo_stub(cell, x, y_from, y_to)
    via(cell, "Metal2", "Metal3", x, y_to)


def draw_mixer_servo(layout):
    cell = layout.create_cell("mixer_servo")
    amp_x = 48.4
    width, height = amp_x + 43.2, 117.7
    # LO network and amplifier share one centre line, low in the cell and near the mixer's gates
    centre = 32.5
    pins = {}

    # rails and IF lines, kept clear of the vss rail to balance ifp and ifn
    rect(cell, "Metal3", 0, 0, width, 3.0)
    rect(cell, "Metal3", 0, height - 3.0, width, height)
    rect(cell, "Metal3", 0, 4.6, width, 5.2)
    rect(cell, "Metal3", 0, 5.8, width, 6.4)
    pins["vss"] = [("Metal3", 0, 0, width, 3.0)]
    pins["vmix"] = [("Metal3", 0, height - 3.0, width, height)]
    pins["ifn"] = [("Metal3", 0, 4.6, width, 5.2)]
    pins["ifp"] = [("Metal3", 0, 5.8, width, 6.4)]

    # LO network, glon above and glop below the centre line: gate caps C11 and C12 on the
    # entry side, coupling caps C13 and C14 next to them with the pins on their top plates
    gate_x = 3.2
    gate_side = 14.0
    coupling_x = 21.3
    coupling_side = 20.0
    cap_gap = 7.0
    sides = (("glon", "lon", 1), ("glop", "lop", -1))
    for gate_net, pin_net, sign in sides:
        gate_y = centre + cap_gap / 2 if sign > 0 else centre - cap_gap / 2 - gate_side
        coupling_y = centre + cap_gap / 2 if sign > 0 else centre - cap_gap / 2 - coupling_side
        device(cell, "cmim", {"w": "14u", "l": "14u"}, gate_x, gate_y)
        device(cell, "cmim", {"w": "20u", "l": "20u"}, coupling_x, coupling_y)

    # One Metal5 plate carries both gate-cap bottom plates and the gap, so vblo stays one compact node.
    vblo_plate = (centre - cap_gap / 2 - gate_side - 0.6, centre + cap_gap / 2 + gate_side + 0.6)
    rect(cell, "Metal5", gate_x - 0.6, vblo_plate[0], gate_x + gate_side + 0.6, vblo_plate[1])

    # gate-cap top plate to coupling-cap bottom plate, beside the vblo plate
    link_x = gate_x + gate_side + 1.6
    for gate_net, pin_net, sign in sides:
        y = centre + sign * (cap_gap / 2 + gate_side / 2)
        rect(cell, "TopMetal1", gate_x + gate_side - 1.0, y - 0.82, link_x + 0.82, y + 0.82)
        via(cell, "Metal5", "TopMetal1", link_x, y)
        rect(cell, "Metal5", link_x - 0.4, y - 0.82, coupling_x, y + 0.82)

    # R5 and R6 across the gap
    r5_x = 3.0
    device(cell, "rppd", {"w": "1u", "l": "7.7u", "b": "0"}, r5_x, centre + 2.5, rotation=3)
    device(cell, "rppd", {"w": "1u", "l": "7.7u", "b": "0"}, r5_x, centre - 1.5, rotation=3)
    gate_end_x = r5_x - 0.28
    vblo_end_x = r5_x + 7.98
    rect(cell, "Metal1", vblo_end_x - 0.15, centre - 2.48, vblo_end_x + 0.15, centre + 2.48)
    via(cell, "Metal1", "Metal5", vblo_end_x, centre)

    # switch-gate entries on the left edge
    for gate_net, pin_net, sign in sides:
        y = centre + 2.0 * sign
        via(cell, "Metal1", "Metal4", gate_end_x, y)
        rect(cell, "Metal4", 0, y - 0.2, gate_end_x + 0.15, y + 0.2)
        via(cell, "Metal4", "TopMetal1", 1.2, y)
        near, far = y - 0.82 * sign, centre + 6.0 * sign
        rect(cell, "TopMetal1", 0.38, near, 6.0, far)
        pins[gate_net] = [("Metal4", 0, y - 0.2, gate_end_x + 0.15, y + 0.2)]

    # R11 and R12 beside the coupling caps, pin ends outwards and vss ends towards the centre
    pin_offset = 16.78
    r11_x = coupling_x + coupling_side + 1.4
    vss_riser_x = r11_x + 2.0
    device(cell, "rppd", {"w": "1u", "l": "11.5u", "b": "0"}, r11_x, centre - 5.0, mirror=True)
    device(cell, "rppd", {"w": "1u", "l": "11.5u", "b": "0"}, r11_x, centre + 5.0)
    for sign in (1, -1):
        y = centre + 4.72 * sign
        rect(cell, "Metal1", r11_x + 0.02, y - 0.15, vss_riser_x + 0.15, y + 0.15)
        via(cell, "Metal1", "Metal2", vss_riser_x, y)

    # LO pins: the coupling caps' top plates on TopMetal1 out to the right edge
    for gate_net, pin_net, sign in sides:
        y = centre + pin_offset * sign
        rect(cell, "TopMetal1", coupling_x + coupling_side - 1.0, y - 0.82, width - 0.38, y + 0.82)
        via(cell, "Metal1", "TopMetal1", r11_x + 0.5, y)
        via(cell, "Metal4", "TopMetal1", width - 1.2, y)
        rect(cell, "Metal4", width - 1.5, y - 0.2, width, y + 0.2)
        pins[pin_net] = [("Metal4", width - 1.5, y - 0.2, width, y + 0.2)]

    # C15 over the LO network, its bottom plate down to the vss rail beside the coupling caps
    c15_y = vblo_plate[1] + 8.8
    device(cell, "cmim", {"w": "44.7u", "l": "44.7u"}, gate_x, c15_y)
    rect(cell, "Metal2", vss_riser_x - 0.3, 1.5, vss_riser_x + 0.3, c15_y + 0.6)
    via(cell, "Metal2", "Metal3", vss_riser_x, 1.5)
    via(cell, "Metal2", "Metal5", vss_riser_x, c15_y + 0.6)

    # C15 top plate down to the vblo plate, left of the coupling caps
    vblo_tap_y = vblo_plate[1] + 3.4
    rect(cell, "Metal5", gate_x - 0.6, vblo_plate[1] - 0.5, gate_x + 5.8, vblo_tap_y + 1.0)
    via(cell, "Metal5", "TopMetal1", gate_x + 2.6, vblo_tap_y)
    rect(cell, "TopMetal1", gate_x + 1.78, vblo_tap_y - 0.82, gate_x + 3.42, c15_y + 1.0)

    # amplifier rows
    y_pmos = centre + 2.8
    y_nin = centre - 4.9
    y_nlow = centre - 7.5

    # PMOS mirror row, mirror-symmetric about its middle
    pmos_order = [("MA5a", "dc", "da"), ("MA6a", "vblo", "db"), ("MA3", "da", "da"),
                  ("MA4", "db", "db"), ("MA5b", "dc", "da"), ("MA6b", "vblo", "db")]
    track_y = {"dc": centre + 0.7, "vblo": centre, "da": centre - 0.7, "db": centre - 1.4}
    gate_line_y = {"da": y_pmos - 0.6, "db": y_pmos - 1.2}
    for index, (name, drain, gate) in enumerate(pmos_order):
        mos = mixer_servo_mos(cell, "pmos", 1.0, 0.5, amp_x + 2.0 * index, y_pmos)
        mixer_servo_gate(cell, mos, gate_line_y[gate], up=False)
        mixer_servo_drop(cell, mos["d"], y_pmos + 0.15, track_y[drain])
        rect(cell, "Metal1", mos["s"] - 0.08, mos["top"], mos["s"] + 0.08, y_pmos + 1.6)
    rect(cell, "Metal1", amp_x - 1.35, gate_line_y["da"] - 0.15, amp_x + 12.8, gate_line_y["da"] + 0.15)
    rect(cell, "Metal1", amp_x + 2.4, gate_line_y["db"] - 0.15, amp_x + 15.95, gate_line_y["db"] + 0.15)
    mixer_servo_drop(cell, amp_x - 1.2, gate_line_y["da"], track_y["da"])
    mixer_servo_drop(cell, amp_x + 15.8, gate_line_y["db"], track_y["db"])

    # vmix bar, n-well and ties
    rect(cell, "Metal1", amp_x, y_pmos + 1.3, amp_x + 14.3, y_pmos + 2.0)
    for offset in (0.5, 4.5, 8.5, 12.5):
        device(cell, "ntap1", {"w": "1u", "l": "1u"}, amp_x + offset, y_pmos + 1.85)
    rect(cell, "NWell", amp_x - 0.5, y_pmos - 0.35, amp_x + 15.7, y_pmos + 3.3)
    via(cell, "Metal1", "Metal2", amp_x + 2.0, y_pmos + 1.6)
    mixer_servo_stub(cell, amp_x + 2.0, y_pmos + 1.6, height - 1.5)
    via(cell, "Metal2", "Metal3", amp_x + 2.0, height - 1.5)

    # input pair, common centroid ABBA
    pair_order = [("MA1a", "da", "ref"), ("MA2a", "db", "ifcm"), ("MA2b", "db", "ifcm"), ("MA1b", "da", "ref")]
    pair_line_y = {"ifcm": y_nin + 2.1, "ref": y_nin + 2.7}
    for index, (name, drain, gate) in enumerate(pair_order):
        mos = mixer_servo_mos(cell, "nmos", 1.5, 1.0, amp_x + 2.5 + 2.0 * index, y_nin)
        mixer_servo_gate(cell, mos, pair_line_y[gate], up=True)
        mixer_servo_drop(cell, mos["d"], mos["top"] - 0.15, track_y[drain])
        rect(cell, "Metal1", mos["s"] - 0.08, y_nin - 0.6, mos["s"] + 0.08, mos["bottom"])
    rect(cell, "Metal1", amp_x + 2.5, y_nin - 0.6, amp_x + 8.8, y_nin - 0.3)
    rect(cell, "Metal1", amp_x + 4.8, pair_line_y["ifcm"] - 0.15, amp_x + 14.55, pair_line_y["ifcm"] + 0.15)
    rect(cell, "Metal1", amp_x + 2.7, pair_line_y["ref"] - 0.15, amp_x + 13.65, pair_line_y["ref"] + 0.15)

    # drain tracks between the PMOS row and the pair
    rect(cell, "Metal3", amp_x - 2.45, track_y["dc"] - 0.15, amp_x + 13.18, track_y["dc"] + 0.15)
    rect(cell, "Metal3", vblo_end_x - 0.15, track_y["vblo"] - 0.15, amp_x + 15.18, track_y["vblo"] + 0.15)
    rect(cell, "Metal3", amp_x - 1.35, track_y["da"] - 0.15, amp_x + 10.18, track_y["da"] + 0.15)
    rect(cell, "Metal3", amp_x + 5.88, track_y["db"] - 0.15, amp_x + 15.95, track_y["db"] + 0.15)

    # tail, bias and load row, active tops aligned
    low_top = y_nlow
    low_line_y = low_top + 0.6
    ma7 = mixer_servo_mos(cell, "nmos", 0.5, 0.5, amp_x - 2.6, low_top - 0.5)
    ma8 = mixer_servo_mos(cell, "nmos", 0.5, 0.5, amp_x - 1.2, low_top - 0.5)
    mt = mixer_servo_mos(cell, "nmos", 1.6, 0.25, amp_x + 4.0, low_top - 1.6)
    mr = mixer_servo_mos(cell, "nmos", 1.2, 0.25, amp_x + 12.72, low_top - 1.2)
    for mos in (ma7, ma8, mt, mr):
        mixer_servo_gate(cell, mos, low_line_y, up=True)
        rect(cell, "Metal1", mos["s"] - 0.08, low_top - 2.5, mos["s"] + 0.08, mos["bottom"])

    # dc line, MA7 as diode
    rect(cell, "Metal1", amp_x - 2.5, low_line_y - 0.15, amp_x - 0.45, low_line_y + 0.15)
    rect(cell, "Metal1", ma7["d"] - 0.08, ma7["top"], ma7["d"] + 0.08, low_line_y)
    mixer_servo_drop(cell, amp_x - 2.3, low_line_y, track_y["dc"])
    mixer_servo_drop(cell, ma8["d"], low_top - 0.15, track_y["vblo"])

    # vbp line and its port
    rect(cell, "Metal1", amp_x + 4.2, low_line_y - 0.15, amp_x + 13.45, low_line_y + 0.15)
    vbp_x = amp_x + 8.0
    via(cell, "Metal1", "Metal4", vbp_x, low_line_y)
    rect(cell, "Metal4", vbp_x - 0.2, 0, vbp_x + 0.2, low_line_y + 0.15)
    pins["vbp"] = [("Metal4", vbp_x - 0.2, 0, vbp_x + 0.2, low_line_y + 0.15)]

    # tail and ref
    via(cell, "Metal1", "Metal2", mt["d"], low_top - 0.15)
    mixer_servo_stub(cell, mt["d"], low_top - 0.15, y_nin - 0.45)
    via(cell, "Metal1", "Metal2", mt["d"], y_nin - 0.45)
    ref_x = amp_x + 13.5
    via(cell, "Metal1", "Metal2", ref_x, low_top - 0.15)
    mixer_servo_stub(cell, ref_x, low_top - 0.15, pair_line_y["ref"])
    via(cell, "Metal1", "Metal3", ref_x, pair_line_y["ref"])
    ifcm_x = amp_x + 14.4
    via(cell, "Metal1", "Metal3", ifcm_x, pair_line_y["ifcm"])

    # vss bar, substrate ties and the drop to the rail
    rect(cell, "Metal1", amp_x - 2.6, low_top - 2.5, amp_x + 13.3, low_top - 2.1)
    for offset in (-2.5, 1.0, 6.0, 11.0):
        device(cell, "ptap1", {"w": "1u", "l": "0.78u"}, amp_x + offset, low_top - 3.0)
    via(cell, "Metal1", "Metal2", amp_x + 2.0, low_top - 2.3)
    mixer_servo_stub(cell, amp_x + 2.0, 1.5, low_top - 2.3)
    via(cell, "Metal2", "Metal3", amp_x + 2.0, 1.5)

    # IF common-mode sense, R7 and R8 mirrored so the ifcm ends meet
    resistor_y = 6.8
    r7_x = amp_x + 17.5
    r8_x = r7_x + 3.76
    device(cell, "rhigh", {"w": "0.5u", "l": "46u", "b": "1"}, r7_x, resistor_y)
    device(cell, "rhigh", {"w": "0.5u", "l": "46u", "b": "1"}, r8_x, resistor_y, rotation=2, mirror=True)
    head_low, head_high = resistor_y - 0.41, resistor_y - 0.15
    rect(cell, "Metal1", r7_x + 0.70, head_low, r8_x - 0.70, head_high)
    ifp_x = r7_x + 0.25
    rect(cell, "Metal1", ifp_x - 0.23, 5.95, ifp_x + 0.23, head_high)
    via(cell, "Metal1", "Metal3", ifp_x, 6.1)
    ifn_x = r8_x - 0.25
    rect(cell, "Metal1", ifn_x - 0.23, 4.75, ifn_x + 0.23, head_high)
    via(cell, "Metal1", "Metal3", ifn_x, 4.9)
    ifcm_rise_x = (r7_x + r8_x) / 2
    via(cell, "Metal1", "Metal2", ifcm_rise_x, resistor_y - 0.28)
    mixer_servo_stub(cell, ifcm_rise_x, resistor_y - 0.28, pair_line_y["ifcm"])
    via(cell, "Metal2", "Metal3", ifcm_rise_x, pair_line_y["ifcm"])
    rect(cell, "Metal3", ifcm_x - 0.15, pair_line_y["ifcm"] - 0.15, ifcm_rise_x + 0.15, pair_line_y["ifcm"] + 0.15)

    # C16 and C17 on one ifcm plate
    sense_side = 8.2
    sense_y = 18.2
    c16_x = amp_x + 15.1
    c17_x = c16_x + sense_side + 1.6
    for x in (c16_x, c17_x):
        device(cell, "cmim", {"w": "%gu" % sense_side, "l": "%gu" % sense_side}, x, sense_y)
    plate = (c16_x - 0.6, sense_y - 0.6, c17_x + sense_side + 0.6,
             max(sense_y + sense_side + 0.6, pair_line_y["ifcm"] + 0.6))
    rect(cell, "Metal5", *plate)
    via(cell, "Metal3", "Metal5", ifcm_rise_x, pair_line_y["ifcm"])

    # The top plates leave sideways because lop runs on TopMetal1 just below them. The ifp tab
    # sits 1.2 um above the ifn tab to give both Metal4 drops to the IF lines the same length.
    ifp_tab = (plate[0] - 0.9, sense_y + 3.3)
    ifn_tab = (plate[2] + 0.9, sense_y + 2.1)
    rect(cell, "TopMetal1", ifp_tab[0] - 0.82, ifp_tab[1] - 0.82, c16_x + 1.0, ifp_tab[1] + 0.82)
    rect(cell, "TopMetal1", c17_x + sense_side - 1.0, ifn_tab[1] - 0.82, ifn_tab[0] + 0.82, ifn_tab[1] + 0.82)
    for (x, y), line_y in ((ifp_tab, 6.1), (ifn_tab, 4.9)):
        via(cell, "Metal4", "TopMetal1", x, y)
        rect(cell, "Metal4", x - 0.2, line_y - 0.2, x + 0.2, y + 0.2)
        via(cell, "Metal3", "Metal4", x, line_y)

    # reference divider, R10 from ref to vss and R9 from vmix to ref
    r10_x = amp_x + 23.0
    device(cell, "rppd", {"w": "1u", "l": "88u", "b": "5"}, r10_x, resistor_y)
    ref_rise_x = amp_x + 22.1
    r9_x, r9_y = amp_x + 31.3, 62.0
    r9_length = 32.76
    via(cell, "Metal1", "Metal2", r10_x + 0.5, resistor_y - 0.28)
    rect(cell, "Metal2", ref_rise_x - 0.1, resistor_y - 0.38, r10_x + 0.6, resistor_y - 0.18)
    mixer_servo_stub(cell, ref_rise_x, resistor_y - 0.38, r9_y - 0.28)
    via(cell, "Metal2", "Metal3", ref_rise_x, pair_line_y["ref"])
    rect(cell, "Metal3", ref_x - 0.15, pair_line_y["ref"] - 0.15, ref_rise_x + 0.15, pair_line_y["ref"] + 0.15)
    vss_end_x = r10_x + 6.4
    rect(cell, "Metal1", vss_end_x - 0.2, 1.3, vss_end_x + 0.2, resistor_y - 0.16)
    via(cell, "Metal1", "Metal3", vss_end_x, 1.5)

    device(cell, "rppd", {"w": "1u", "l": "%gu" % r9_length, "b": "2"}, r9_x, r9_y)
    via(cell, "Metal2", "Metal3", ref_rise_x, r9_y - 0.28)
    rect(cell, "Metal3", ref_rise_x - 0.15, r9_y - 0.43, r9_x + 0.65, r9_y - 0.13)
    via(cell, "Metal1", "Metal3", r9_x + 0.5, r9_y - 0.28)
    top_end_x = r9_x + 2.86
    rect(cell, "Metal1", top_end_x - 0.48, r9_y + r9_length + 1.74, top_end_x + 0.48, height - 2.2)
    via(cell, "Metal1", "Metal3", top_end_x, height - 2.4)

    for name, shapes in pins.items():
        pins[name] = [(metal,) + tuple(round(value, 3) for value in box) for metal, *box in shapes]
    return cell, pins


# rfcore: the three blocks in a row on one vss strap, wired in the gaps between them

RFCORE_LNA_GAP = 7.0
RFCORE_SERVO_GAP = 14.0
RFCORE_VBP_BUS_Y = -2.4
RFCORE_PORTS = ["rfin", "lna_out", "lop", "lon", "ifp", "ifn", "vlna", "vmix", "vrep", "vss", "isense"]


def rfcore_pin(pins, port, offset, index=0):
    """One pin shape of a placed block: its metal and box, moved by the block's offset."""
    metal, x1, y1, x2, y2 = pins[port][index]
    return metal, x1 + offset, y1, x2 + offset, y2


def rfcore_centre(box):
    return (box[2] + box[4]) / 2


def rfcore_jog(cell, start_metal, start, x, end, end_metal, width=0.4):
    """From (start_x, start_y) on start_metal across to x, up or down on Metal4 (or
    Metal5 where Metal4 is taken), and across on end_metal to (end_x, end_y)."""
    (start_x, start_y), (end_x, end_y) = start, end
    riser = "Metal5" if start_metal == end_metal == "Metal4" else "Metal4"
    half = width / 2
    rect(cell, start_metal, start_x, start_y - half, x + half, start_y + half)
    rect(cell, riser, x - half, min(start_y, end_y) - half, x + half, max(start_y, end_y) + half)
    rect(cell, end_metal, x - half, end_y - half, end_x, end_y + half)
    for metal, y in ((start_metal, start_y), (end_metal, end_y)):
        if metal != riser:
            via(cell, metal, riser, x, y)


def draw_rfcore(layout):
    core = layout.create_cell("rfcore")
    lna, lna_pins = draw_lna_block(layout)
    mixer, mixer_pins = draw_mixer_core(layout)
    servo, servo_pins = draw_mixer_servo(layout)

    # placement
    lna_width = lna.dbbox().right
    mixer_x = lna_width + RFCORE_LNA_GAP
    servo_x = mixer_x + mixer.dbbox().right + RFCORE_SERVO_GAP
    for block, x in ((lna, 0.0), (mixer, mixer_x), (servo, servo_x)):
        core.insert(pya.CellInstArray(block.cell_index(), pya.Trans(um(x), 0)))
    mixer_right = mixer_x + mixer.dbbox().right

    # vss strap across both gaps
    rect(core, "Metal3", lna_width - 1, 0, servo_x + 1, 3.0)

    # lna_out and vbp from the LNA to the mixer's left edge
    out = rfcore_pin(lna_pins, "out", 0)
    rf = rfcore_pin(mixer_pins, "rf", mixer_x)
    out_x = lna_width + 2.0
    rfcore_jog(core, "Metal3", (out[3], rfcore_centre(out)), out_x, (rf[1] + 0.3, rfcore_centre(rf)), "Metal3")
    vbp = rfcore_pin(lna_pins, "vbp", 0)
    mixer_vbp = rfcore_pin(mixer_pins, "vbp", mixer_x)
    vbp_x = lna_width + 4.5
    rfcore_jog(core, "Metal3", (vbp[3], rfcore_centre(vbp)), vbp_x, (mixer_vbp[1] + 0.3, rfcore_centre(mixer_vbp)), "Metal3")

    # vbp on to the servo, under the mixer's vss strap and up into the servo's own line
    servo_vbp = rfcore_pin(servo_pins, "vbp", servo_x)
    servo_vbp_x = (servo_vbp[1] + servo_vbp[3]) / 2
    rect(core, "Metal4", vbp_x - 0.2, RFCORE_VBP_BUS_Y - 0.2, vbp_x + 0.2, rfcore_centre(vbp))
    rect(core, "Metal4", vbp_x - 0.2, RFCORE_VBP_BUS_Y - 0.2, servo_vbp_x + 0.2, RFCORE_VBP_BUS_Y + 0.2)
    rect(core, "Metal4", servo_vbp_x - 0.2, RFCORE_VBP_BUS_Y - 0.2, servo_vbp_x + 0.2, servo_vbp[2] + 1.0)

    # mixer core to servo: vmix, then glon and glop on Metal5 risers, then ifp and ifn
    vmix = rfcore_pin(mixer_pins, "vmix", mixer_x)
    servo_vmix = rfcore_pin(servo_pins, "vmix", servo_x)
    vmix_x = mixer_right + 2.0
    rect(core, "Metal3", mixer_right - 1, vmix[2], vmix_x + 1.0, vmix[4])
    rect(core, "Metal4", vmix_x - 1.0, vmix[2], vmix_x + 1.0, servo_vmix[4])
    rect(core, "Metal3", vmix_x - 1.0, servo_vmix[2], servo_x + 1, servo_vmix[4])
    for y in (rfcore_centre(vmix) - 0.8, rfcore_centre(vmix) + 0.8, rfcore_centre(servo_vmix) - 0.8, rfcore_centre(servo_vmix) + 0.8):
        via(core, "Metal3", "Metal4", vmix_x, y, columns=2)

    # glon's strap in the mixer is the shorter, so it takes the upper entry and the two match in length
    for port, riser_x in (("glon", mixer_right + 5.0), ("glop", mixer_right + 7.0)):
        start = rfcore_pin(mixer_pins, port, mixer_x)
        end = rfcore_pin(servo_pins, port, servo_x)
        start_y, end_y = rfcore_centre(start), rfcore_centre(end)
        rect(core, start[0], start[3] - 0.3, start_y - 0.2, riser_x + 0.2, start_y + 0.2)
        via(core, start[0], "Metal5", riser_x, start_y)
        rect(core, "Metal5", riser_x - 0.2, start_y - 0.2, riser_x + 0.2, end_y + 0.2)
        via(core, "Metal4", "Metal5", riser_x, end_y)
        rect(core, "Metal4", riser_x - 0.2, end_y - 0.2, end[1] + 0.3, end_y + 0.2)

    for port, riser_x in (("ifp", mixer_right + 9.5), ("ifn", mixer_right + 11.5)):
        start = rfcore_pin(mixer_pins, port, mixer_x)
        end = rfcore_pin(servo_pins, port, servo_x)
        rfcore_jog(core, start[0], (start[3] - 0.3, rfcore_centre(start)), riser_x,
                   (end[1] + 0.3, rfcore_centre(end)), end[0])

    # ports, on metal in this cell
    labels = {
        "rfin": rfcore_pin(lna_pins, "rfin", 0),
        "lna_out": ("Metal4", out_x - 0.2, rfcore_centre(out) + 1.0, out_x + 0.2, rfcore_centre(out) + 2.0),
        "lop": rfcore_pin(servo_pins, "lop", servo_x),
        "lon": rfcore_pin(servo_pins, "lon", servo_x),
        "ifp": rfcore_pin(servo_pins, "ifp", servo_x),
        "ifn": rfcore_pin(servo_pins, "ifn", servo_x),
        "vlna": rfcore_pin(lna_pins, "vlna", 0),
        "vmix": ("Metal4", vmix_x - 1.0, rfcore_centre(vmix) + 3.0, vmix_x + 1.0, rfcore_centre(vmix) + 5.0),
        "vrep": rfcore_pin(lna_pins, "vrep", 0),
        "vss": ("Metal3", lna_width + 0.5, 0, mixer_x - 0.5, 3.0),
        "isense": rfcore_pin(lna_pins, "isense", 0),
    }
    for port in RFCORE_PORTS:
        metal, x1, y1, x2, y2 = labels[port]
        if port in ("lop", "lon", "ifp", "ifn"):
            x1 = max(x1, x2 - 1.0)
        if port in ("vlna", "vrep", "isense"):
            y2 = min(y2, y1 + 1.0)
        rect(core, metal, x1, y1, x2, y2)
        port_label(core, metal, x1, y1, x2, y2, port)
    return core


def save_picture(gds_path, png_path):
    view = pya.LayoutView()
    view.load_layout(gds_path, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png_path, 1200, 500)


# make layout passes the output paths with -rd gds=... -rd png=...
for name in ("gds", "png"):
    if name not in globals():
        fail("no output path %s; run as klayout -zz -rd gds=FILE -rd png=FILE -r layout/rfcore.py" % name)
rfcore_layout = new_layout()
draw_rfcore(rfcore_layout)
rfcore_layout.write(gds)
save_picture(gds, png)
print("rfcore: wrote %s and %s" % (gds, png))
