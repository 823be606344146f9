// written by tclsh8.6 tests/cases/spef/generate.tcl
// wire values from the kit's nom technology LEF; edit the generator, not this file
*SPEF "IEEE 1481-1998"
*DESIGN "lumped"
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

*D_NET lumped 30
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:A I *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__buf_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 lumped:1 30
*RES
1 u0:X lumped:1 0
2 lumped:1 u1:A 0
3 lumped:1 u2:A 0
4 lumped:1 u3:B 0
*END
