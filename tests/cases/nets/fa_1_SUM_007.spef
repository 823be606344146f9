// Written by abceff nets -seed 1
// Case net fa_1_SUM_007: fa_1 SUM driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_007"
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

*D_NET fa_1_SUM_007 3.40892276
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 fa_1_SUM_007:1 0.426115344
2 fa_1_SUM_007:2 0.852230689
3 fa_1_SUM_007:3 0.852230689
4 fa_1_SUM_007:4 0.852230689
5 fa_1_SUM_007:5 0.426115344
*RES
1 u0:SUM fa_1_SUM_007:1 0
2 fa_1_SUM_007:1 fa_1_SUM_007:2 731.828211
3 fa_1_SUM_007:2 fa_1_SUM_007:3 731.828211
4 fa_1_SUM_007:3 fa_1_SUM_007:4 731.828211
5 fa_1_SUM_007:4 fa_1_SUM_007:5 731.828211
6 fa_1_SUM_007:5 u1:B 0
*END
