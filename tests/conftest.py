import sys
from pathlib import Path

# Plain `pytest` puts tests/ on the path, not the checkout, so add the checkout for pam4lane.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
