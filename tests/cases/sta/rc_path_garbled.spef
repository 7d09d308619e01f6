*SPEF "IEEE 1481-1998"
*DESIGN "rc_path"
*DATE "none"
*VENDOR "fermata-check"
*PROGRAM "fermata-check tests"
*VERSION "0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 10
*CONN
*I U1:Y O
*I U2:A I
*CAP
1 U1:Y 4
2 U2:A 6
1 U1:Y U2:A {
