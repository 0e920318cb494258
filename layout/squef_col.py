# SQUEF drawn column without the reference
import os
import runpy

# Draw columns 1 to 7 with the column script, leaving out the VREF generator
runpy.run_path(os.path.join(os.path.dirname(os.path.abspath(__file__)), "squef_core.py"),
               init_globals={"CELL": "squef_col"}, run_name="__main__")
