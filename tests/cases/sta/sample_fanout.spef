*SPEF "IEEE 1481-1998"
*DESIGN "sample_fanout"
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

*D_NET n2 10
*CONN
*I U2:Y O
*I U6:A I
*CAP
1 U2:Y 5
2 U6:A 5
*RES
1 U2:Y U6:A 400
*END
