* A cell list that lost its subcircuit lines
lib__inv A VGND VNB VPB VPWR Y
