"""The routed block: OpenROAD place and route on the ovgate_site rows, merge to GDS, sign-off checks."""
