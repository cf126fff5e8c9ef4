import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Sheet  # noqa: E402

# fingers left to right, A to D are M1 to M4
# Fingers go in twos around a shared drain, so each two is all detector or all replica.
# Eleven twos a side cannot share one centroid exactly, so the detector's sits 0.16 um
# left of the replica's.
DET_ROW = "ABCDDCBAABCDDCBAABCDABDCDCBAABCDDCBAABCDDCBA"
DET_GATES = {"A": "GP", "B": "GN", "C": "GRP", "D": "GRN"}
DET_DRAINS = {"A": "VS", "B": "VS", "C": "VR", "D": "VR"}

DET_PITCH = 0.88
DET_FINGER_W = 5.0
DET_GATE_X = 0.59
DET_STRIP_X = 0.15
DET_STRAP_Y = {"VS": 1.5, "VR": 3.5}
DET_STRAP_W = 0.5
DET_CONTACT_Y = 5.45
DET_BUS_Y = {"GRP": 6.3, "GP": 7.0, "GN": 7.7, "GRN": 8.4}
DET_BUS_W = 0.3
DET_STUB_W = 0.21
DET_RING_GAP = 1.0
DET_RING_W = 0.78
DET_RING_TOP = 9.2

DET_RISER_DX = 7.5
DET_RISER_W = 0.5
DET_RISER_BOTTOM = 1.2
DET_CAP_JOIN_Y = 13.0
DET_LINE_Y = {"VS": 12.3, "VR": 11.4}
DET_LINE_W = 0.5
DET_RES_PITCH = 3.0
DET_RES_W = 2.0
DET_RES_L = 17.0
DET_RES_Y = 13.8
DET_RES_ORDER = "VS VR VR VS"
DET_CAP = 22.0
DET_CAP_Y = 12.0
DET_CAP_GAP = 9.6
DET_CAP_TAP_DX = 16.0


def draw(sheet):
    fingers = "-" + DET_ROW + "-"
    width = DET_PITCH * len(fingers) + 2 * DET_STRIP_X
    centre = width / 2
    strip = [DET_PITCH * k + DET_STRIP_X for k in range(len(fingers) + 1)]

    # fingers on one shared diffusion, dummies at the ends
    for index, name in enumerate(fingers):
        x = DET_PITCH * index
        sheet.device("nmos", x, 0, w=f"{DET_FINGER_W}u", l="0.5u", ng=1)
        gate = x + DET_GATE_X
        sheet.box("GatPoly", gate - 0.25, DET_FINGER_W, gate + 0.25, DET_CONTACT_Y + 0.2)
        sheet.box("Cont", gate - 0.08, DET_CONTACT_Y - 0.08, gate + 0.08, DET_CONTACT_Y + 0.08)
        if name == "-":
            outer = strip[0] if index == 0 else strip[-1]
            sheet.box("Metal1", outer - 0.08, DET_FINGER_W, outer + 0.08, DET_CONTACT_Y + 0.13)
            sheet.box("Metal1", min(outer, gate) - 0.105, DET_CONTACT_Y - 0.13,
                      max(outer, gate) + 0.105, DET_CONTACT_Y + 0.13)
            continue
        bus = DET_BUS_Y[DET_GATES[name]]
        sheet.box("Metal1", gate - DET_STUB_W / 2, DET_CONTACT_Y - 0.13,
                  gate + DET_STUB_W / 2, bus + 0.145)
        sheet.via("Metal1", "Metal2", gate, bus, rows=1, columns=1)

    # sources down to the ring, drains up to their straps
    bottom = -DET_RING_GAP - DET_RING_W
    for k, x in enumerate(strip):
        if k % 2 == 1 or k in (0, len(fingers)):
            sheet.box("Metal1", x - 0.08, bottom + 0.3, x + 0.08, 0)
            continue
        net = DET_DRAINS[fingers[k]]
        sheet.box("Metal1", x - 0.105, DET_STRAP_Y[net] - 0.145, x + 0.105, DET_STRAP_Y[net] + 0.145)
        sheet.via("Metal1", "Metal2", x, DET_STRAP_Y[net], rows=1, columns=1)
    for net, y in DET_STRAP_Y.items():
        sheet.wire("Metal2", strip[2] - 0.2, y, strip[-3] + 0.2, y, DET_STRAP_W)

    # gate buses, ports at the left
    left = -DET_RING_GAP - DET_RING_W - 1.2
    for net, y in DET_BUS_Y.items():
        sheet.wire("Metal2", left, y, width - left, y, DET_BUS_W)
        sheet.port(net, "Metal2", left, y - DET_BUS_W / 2, left + 0.6, y + DET_BUS_W / 2)

    # ptap1 guard ring tied to VSS
    ring_left, ring_right = -DET_RING_GAP - DET_RING_W, width + DET_RING_GAP
    span = ring_right + DET_RING_W - ring_left
    for y in (bottom, DET_RING_TOP):
        sheet.device("ptap1", ring_left, y, w=f"{span:.2f}u", l=f"{DET_RING_W}u")
        sheet.box("Metal1", ring_left + 0.14, y + 0.14, ring_left + span - 0.14, y + DET_RING_W - 0.14)
    side = DET_RING_TOP - (bottom + DET_RING_W)
    for x in (ring_left, ring_right):
        sheet.device("ptap1", x, bottom + DET_RING_W, w=f"{DET_RING_W}u", l=f"{side:.2f}u")
        sheet.box("Metal1", x + 0.14, bottom + 0.14, x + DET_RING_W - 0.14, DET_RING_TOP + DET_RING_W - 0.14)
    sheet.port("VSS", "Metal1", ring_left + 0.14, bottom + 0.14, ring_left + 2.0, bottom + DET_RING_W - 0.14)

    # risers to the loads and caps, mirrored about the centre
    risers = {"VS": centre - DET_RISER_DX, "VR": centre + DET_RISER_DX}
    for net, x in risers.items():
        sheet.wire("Metal3", x, DET_RISER_BOTTOM, x, DET_CAP_JOIN_Y, DET_RISER_W)
        sheet.via("Metal2", "Metal3", x, DET_STRAP_Y[net], rows=1, columns=2)
        sheet.via("Metal2", "Metal3", x, DET_LINE_Y[net], rows=1, columns=2)
        sheet.port(net, "Metal3", x - DET_RISER_W / 2, DET_CAP_JOIN_Y - 2.5,
                   x + DET_RISER_W / 2, DET_CAP_JOIN_Y - 1.5)

    # loads interleaved, each as two parallel halves
    first = centre - (DET_RES_PITCH * 3 + DET_RES_W) / 2
    for index, net in enumerate(DET_RES_ORDER.split()):
        x = first + DET_RES_PITCH * index
        sheet.device("rppd", x, DET_RES_Y, w=f"{DET_RES_W}u", l=f"{DET_RES_L}u")
        middle = x + DET_RES_W / 2
        sheet.box("Metal1", middle - 0.25, DET_LINE_Y[net] - 0.25, middle + 0.25, DET_RES_Y - 0.13)
        sheet.via("Metal1", "Metal2", middle, DET_LINE_Y[net], rows=1, columns=2)
    for net, x in risers.items():
        reach = centre + (DET_RES_PITCH * 1.5) * (1 if net == "VS" else -1)
        sheet.wire("Metal2", x, DET_LINE_Y[net], reach, DET_LINE_Y[net], DET_LINE_W)
    top = DET_RES_Y + DET_RES_L
    sheet.port("VDD", "Metal1", first, top + 0.13, first + DET_RES_PITCH * 3 + DET_RES_W, top + 0.6)

    # filter caps, top plate to the riser, bottom plate down to the ring
    for net, x in risers.items():
        toward = 1 if net == "VS" else -1
        edge = centre - toward * DET_CAP_GAP
        origin = edge - DET_CAP if net == "VS" else edge
        sheet.device("cmim", origin, DET_CAP_Y, w=f"{DET_CAP}u", l=f"{DET_CAP}u")
        sheet.via("Metal3", "TopMetal1", x, DET_CAP_JOIN_Y, rows=2, columns=2)
        plate = edge - toward * 0.29
        sheet.box("TopMetal1", plate, DET_CAP_JOIN_Y - 1.0, x + toward * 1.0, DET_CAP_JOIN_Y + 1.0)
        tap = centre - toward * DET_CAP_TAP_DX
        tap_y = DET_RING_TOP + DET_RING_W / 2
        sheet.via("Metal1", "Metal5", tap, tap_y, rows=2, columns=2)
        sheet.box("Metal5", tap - 0.5, tap_y - 0.3, tap + 0.5, DET_CAP_Y)


if __name__ == "__main__":
    sheet = Sheet("scord_det")
    draw(sheet)
    sheet.write("build/gds/scord_det.gds")
