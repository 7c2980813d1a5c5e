# Picture of the routed block: klayout -zz -r flow/render.py -rd gds=X.gds -rd out=X.png
# -rd size=800 (pixels, the longer side). Drawn by checks/render.py, as the
# cells' pictures are: the kit's layer colours, filled, the top cell's pin
# names, the boundary and a scale bar.
import os
exec(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks", "render.py")).read())
