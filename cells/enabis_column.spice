* ENABIS column of 16 cells with its bias supplier
.subckt enabis_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WAL PRE BOOST RNG VDD VSS

* cells, row 0 next to the supplier
XCELL0 BL BLB WL0 WAL VDD VSS enabis_cell8t
XCELL1 BL BLB WL1 WAL VDD VSS enabis_cell8t
XCELL2 BL BLB WL2 WAL VDD VSS enabis_cell8t
XCELL3 BL BLB WL3 WAL VDD VSS enabis_cell8t
XCELL4 BL BLB WL4 WAL VDD VSS enabis_cell8t
XCELL5 BL BLB WL5 WAL VDD VSS enabis_cell8t
XCELL6 BL BLB WL6 WAL VDD VSS enabis_cell8t
XCELL7 BL BLB WL7 WAL VDD VSS enabis_cell8t
XCELL8 BL BLB WL8 WAL VDD VSS enabis_cell8t
XCELL9 BL BLB WL9 WAL VDD VSS enabis_cell8t
XCELL10 BL BLB WL10 WAL VDD VSS enabis_cell8t
XCELL11 BL BLB WL11 WAL VDD VSS enabis_cell8t
XCELL12 BL BLB WL12 WAL VDD VSS enabis_cell8t
XCELL13 BL BLB WL13 WAL VDD VSS enabis_cell8t
XCELL14 BL BLB WL14 WAL VDD VSS enabis_cell8t
XCELL15 BL BLB WL15 WAL VDD VSS enabis_cell8t

* bias supplier
XSUPPLY PRE BOOST RNG WAL VDD VSS enabis_supplier

.ends enabis_column
