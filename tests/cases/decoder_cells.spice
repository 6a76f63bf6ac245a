* Three cells with the supply pins spread through their port lists
.subckt lib__inv A VGND VNB VPB VPWR Y
.ends
.subckt lib__nand2 VPWR A B
+ VGND Y VNB VPB
.ends
.subckt lib__buf VNB X VPB A VGND VPWR
.ends
