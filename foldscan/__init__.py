"""foldscan: metastable states and resolution constants of CMOS bistables on sky130."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
