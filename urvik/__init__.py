"""URVIK: verification kit for SKY130 analog IP (hand analysis, benches over corners, spec check, datasheet)."""

import os
from pathlib import Path

__version__ = "0.1.0"

#: Repository root (the folder holding blocks/ and urvik/).
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"
#: Everything generated goes here: build/ in the checkout, or $URVIK_BUILD (a checkout that is read-only,
#: or a scratch folder).
BUILD = Path(os.environ["URVIK_BUILD"]).expanduser().absolute() if os.environ.get("URVIK_BUILD") else ROOT / "build"
