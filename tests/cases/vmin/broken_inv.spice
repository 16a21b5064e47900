* detrak__inv_1 with a device on a model that does not exist
.subckt detrak__inv_1 A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB nokit_pfet w=1.55 l=0.15
X1 Y A VGND VNB nokit_nfet w=0.42 l=0.15
.ends detrak__inv_1
