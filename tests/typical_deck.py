"""ngspice runs of testbench lines at the typical corner, for the tests"""

import os
import subprocess
from pathlib import Path

NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run(folder, title, lines, timeout):
    """Write the deck with the kit's typical MOS models and one-thread start-up, run it, return ngspice's result."""
    deck = [f"* {title}", f".lib {NGSPICE}/models/cornerMOSlv.lib mos_tt", ".temp 27", *lines]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in sorted((NGSPICE / "osdi").glob("*.osdi")))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
