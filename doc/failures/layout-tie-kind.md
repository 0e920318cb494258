# Well and substrate ties of the wrong kind

In the first build of layout/squef_core.py the tie under each device row took the row's own kind, so
the PMOS row got a substrate tie (p+) inside its NWell and the NMOS row a well tie (n+) in the
substrate. DRC reported LU.a and LU.b (no tie within 20 um of any PMOS or NMOS) and pSD.c, and LVS
found the NMOS bodies on an untied substrate and both NWells floating.

The fix is one line in row(): a PMOS row gets an n+ tie and an NMOS row a p+ tie. The NWell was then
widened to enclose its tie by 0.62 um (NW.e1).
