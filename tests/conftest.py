import sys
from pathlib import Path

# the literal m-file port lives beside the tests
sys.path.insert(0, str(Path(__file__).parent))
