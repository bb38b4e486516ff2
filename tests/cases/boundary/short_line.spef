// A short line for the receiver stage check, written for it: 100 um of met3 at its minimum
// width in five L sections (0.157 ohm and 0.047 fF to ground a um), one driver and one receiver.
*SPEF "IEEE 1481-1998"
*DESIGN "short_line"
*DATE ""
*VENDOR "epoxy-seam tests"
*PROGRAM "written by hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET line 4.7
*CONN
*I d_line:Y O
*I r_line:A I
*CAP
1 line:1 0.94
2 line:2 0.94
3 line:3 0.94
4 line:4 0.94
5 r_line:A 0.94
*RES
1 d_line:Y line:1 3.14
2 line:1 line:2 3.14
3 line:2 line:3 3.14
4 line:3 line:4 3.14
5 line:4 r_line:A 3.14
*END
