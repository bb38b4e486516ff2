*SPEF "IEEE 1481-1998"
*DESIGN "two_lines"
*DATE "Thu Jan  1 00:00:00 1970"
*VENDOR "epoxy-seam"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 NF
*R_UNIT 1 KOHM
*L_UNIT 1 UH

// a capacitance unit that IEEE 1481 lacks
*NAME_MAP
*1 victim
*2 aggressor
*3 d_victim
*4 r_victim
*5 d_aggressor
*6 r_aggressor
*7 in_victim
*8 out_victim
*9 in_aggressor
*10 out_aggressor

*PORTS
*7 I
*8 O
*9 I *C 0.0 0.0
*10 O

*D_NET *1 0.05
*CONN
*I *3:Y O *C 0.0 0.0 *D sky130_fd_sc_hd__inv_2
*I *4:A I *C 1000.0 0.0 *L 0.0023 *D sky130_fd_sc_hd__inv_2
*CAP
1 *1:1 0.002
2 *4:A 0.002
3 *1:1 *2:1 0.023
4 *4:A *6:A 0.023
*RES
1 *3:Y *1:1 0.45
2 *1:1 *4:A 0.45
*END

*D_NET *2 0.1
*CONN
*I *5:Y O
*I *6:A I
*CAP
1 *2:1 0.027
2 *6:A 0.027
3 *2:1 *1:1 0.023
4 *6:A *4:A 0.023
*RES
1 *5:Y *2:1 0.45
2 *2:1 *6:A 0.45
*END
