#!/usr/bin/env python3
"""Worst differential and common-mode phase margin of the second OTA."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ota_loop_post import main

if __name__ == "__main__":
    sys.exit(main("ota2_loop"))
