"""relay_tap: NWell and substrate tie."""

from relay import template
from relay.layout import CONTACT, Canvas
from relay.views import Circuit, Port

NAME = "relay_tap"
WIDTH = template.TAP_WIDTH
LAYOUT_PATH = "PDKMaster"
SUMMARY = "NWell tie under VDD and substrate tie under VSS, one in every slice and at each chain end."
LEF_CLASS = "CORE WELLTAP"
# Runs a corner: leakage only
CHARACTERISATION_RUNS = 1


def circuit() -> Circuit:
    return Circuit(NAME, [Port("VDD", "inout"), Port("VSS", "inout")])


def layout() -> Canvas:
    """Draw both ties across the whole width, so that they merge with a neighbour's."""
    canvas = Canvas(circuit(), WIDTH)
    canvas.frame()
    canvas.rect("Activ", "VSS", 0, template.TIE_VSS_BOTTOM, WIDTH, template.TIE_VSS_TOP)
    canvas.rect("Activ", "VDD", 0, template.TIE_VDD_BOTTOM, WIDTH, template.TIE_VDD_TOP)

    # Contact each tie once a site
    sites = round(WIDTH / template.SITE_WIDTH)
    for site in range(sites):
        x = (site + 0.5) * template.SITE_WIDTH
        canvas.box("Cont", "VSS", x, 0.0, CONTACT, CONTACT)
        canvas.box("Cont", "VDD", x, template.ROW_HEIGHT, CONTACT, CONTACT)
    return canvas
