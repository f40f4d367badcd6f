"""dervish-ring: feedforward ring oscillators on SKY130."""
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build"
__all__ = ["REPO", "BUILD"]
