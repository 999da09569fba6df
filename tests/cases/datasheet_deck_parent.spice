* parent cell that holds the OTA
.subckt parent_cell a b vdd vss
XOTA    a b o1 o2 cmc vbn vbp vcn vcp vdd vss
+       ota_fc
.ends parent_cell
