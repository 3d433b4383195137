import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# the netlist reader serves the datasheet and the netlist tests alike
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "datasheet"))
