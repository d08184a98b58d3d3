#!/usr/bin/env python3
"""Fails when the synthesised controller uses a kit cell that signoff/sram.toml does not list."""

import sys
import tomllib
from pathlib import Path

used = Path(sys.argv[1]).read_text().split()
listed = set(tomllib.loads(Path(sys.argv[2]).read_text())["library"]["cells"])
missing = [cell for cell in used if cell not in listed]
if missing:
    sys.exit(f"{sys.argv[2]} must list the controller's cells: {' '.join(missing)}")
print(f"controller uses {len(used)} kit cells, all listed")
