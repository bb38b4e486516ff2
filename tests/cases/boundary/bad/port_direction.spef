// Bad input for the boundary pin reader, written for its test
*SPEF "IEEE 1481-1998"
*DESIGN "pair"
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

*PORTS
out I

*D_NET victim 12
*CONN
*I d_victim:Y O
*I r_victim:A I
*P out O
*CAP
1 victim:1 3
2 r_victim:A 1
3 victim:1 aggressor:1 4
*RES
1 d_victim:Y victim:1 10
2 victim:1 r_victim:A 10
*END

*D_NET aggressor 8
*CONN
*I d_aggressor:Y O
*I r_aggressor:A I
*CAP
1 aggressor:1 3
2 r_aggressor:A 1
3 aggressor:1 victim:1 4
*RES
1 d_aggressor:Y aggressor:1 10
2 aggressor:1 r_aggressor:A 10
*END
