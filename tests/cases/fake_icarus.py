#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# Stands in for iverilog and vvp: the compiled file holds the testbench's name, and vvp prints the log
# that LOGIC_CASE_<name> points to.
tool = Path(sys.argv[0]).name
if tool == "iverilog":
    output = Path(sys.argv[sys.argv.index("-o") + 1])
    output.write_text(Path(sys.argv[sys.argv.index("-o") + 2]).stem)
else:
    bench = Path(sys.argv[-1]).read_text()
    sys.stdout.write(Path(os.environ[f"LOGIC_CASE_{bench}"]).read_text())
    sys.exit(int(os.environ.get("LOGIC_EXIT", "0")))
