*SPEF "IEEE 1481-1998"
*DESIGN "hand"
*DATE "0"
*VENDOR "epoxy-seam"
*PROGRAM "hand-written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 victim
*2 aggressor
*3 d_victim
*4 r_victim
*5 d_aggressor
*6 r_aggressor

*D_NET *1 0.0054
*CONN
*I *3:Y O *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *3:Y 0.0015
2 *1:1 0.00225
3 *4:A 0.00075
4 *1:1 *2:1 0.0006
5 *4:A *6:A 0.0003
*RES
1 *3:Y *1:1 0.125
2 *1:1 *4:A 0.25
*END

*D_NET *2 0.0044
*CONN
*I *5:Y O *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *5:Y 0.001
2 *2:1 0.002
3 *6:A 0.0005
4 *2:1 *1:1 0.0006
5 *6:A *4:A 0.0003
*RES
1 *5:Y *2:1 0.1
2 *2:1 *6:A 0.2
*END
