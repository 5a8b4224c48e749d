"""CPU time of the bias bench's run, from the 'rusage time' line of its log."""

import os
import sys

sys.path.insert(0, os.getcwd())
from micora.spice import analysis_cpu_seconds


def main():
    print(f"cpu_s = {analysis_cpu_seconds(os.environ['SIGNOFF_DIR']):.1f}")


if __name__ == "__main__":
    main()
