import sys
from pathlib import Path

# the bridge is a folder of scripts rather than a package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
