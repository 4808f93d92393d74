"""URVIK: verification kit for SKY130 analog IP (hand analysis, benches over corners, spec check, datasheet)."""

from pathlib import Path

__version__ = "0.1.0"

#: Repository root (the folder holding blocks/ and urvik/).
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"
BUILD = ROOT / "build"
