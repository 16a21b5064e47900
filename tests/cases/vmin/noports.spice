* detrak__inv_1 without its supply ports
.subckt detrak__inv_1 A Y
R0 A Y 1k
.ends detrak__inv_1
