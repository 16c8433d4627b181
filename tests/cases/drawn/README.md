# Drawn route case

`case_m3_m2_600.spice` is Magic's netlist of the route in `routes.toml`, a met3 route of 600 um at minimum width that turns at 200 um and drops to met2 through a via2 at 400 um. It was written by

    python3 -m ixlo.nets.drawn --routes tests/cases/drawn/routes.toml

and copied from `build/drawn/case_m3_m2_600/case_m3_m2_600.spice`. Run the same command and copy the file again after a change to the drawing, the extraction script or the kit.

The reader's tests take this file as read, and make their faulty netlists from it by removing or spoiling cards.
