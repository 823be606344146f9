// written by tclsh8.6 tests/cases/spef/generate.tcl
// wire values from the kit's nom technology LEF; edit the generator, not this file
*SPEF "IEEE 1481-1998"
*DESIGN "ladder"
*DATE ""
*VENDOR "abceff"
*PROGRAM "abceff"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET ladder 20
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 ladder:1 8
2 ladder:2 12
*RES
1 u0:Y ladder:1 400
2 ladder:1 ladder:2 800
3 ladder:2 u1:A 0
*END
