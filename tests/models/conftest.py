"""Paths of the tests that read built views."""

from relay import spice
from tests.conftest import ROOT

# Written by make extract and make liberty
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = {corner: ROOT / "lib" / f"{spice.corner(corner).library}.lib" for corner in spice.CORNERS}
