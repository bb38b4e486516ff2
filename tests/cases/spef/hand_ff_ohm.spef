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
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 victim
*2 aggressor
*3 d_victim
*4 r_victim
*5 d_aggressor
*6 r_aggressor

*D_NET *1 5.4
*CONN
*I *3:Y O *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *3:Y 1.5
2 *1:1 2.25
3 *4:A 0.75
4 *1:1 *2:1 0.6
5 *4:A *6:A 0.3
*RES
1 *3:Y *1:1 125
2 *1:1 *4:A 250
*END

*D_NET *2 4.4
*CONN
*I *5:Y O *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *5:Y 1
2 *2:1 2
3 *6:A 0.5
4 *2:1 *1:1 0.6
5 *6:A *4:A 0.3
*RES
1 *5:Y *2:1 100
2 *2:1 *6:A 200
*END
