// Written for the test in the style of other extractors: nanoseconds, picofarads and kilohms,
// every name through *NAME_MAP, inner node coordinates, couplings listed only in the aggressor's
// *CAP section, and a second sink on the victim. Expected reading: tests/unit/test_boundary_pin.cpp.
*SPEF "IEEE 1481-1998"
*DESIGN "macro_top"
*DATE "unknown"
*VENDOR "none"
*PROGRAM "written by hand"
*VERSION "1.0"
*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 io_out
*2 agg_net
*11 u_drv
*12 u_rcv1
*13 u_rcv2
*14 u_agg_drv
*15 u_agg_rcv

*D_NET *1 0.0482
*CONN
*I *11:Y O *C 0.0 0.0 *D sky130_fd_sc_hd__inv_2
*I *12:A I *C 300.0 0.0 *L 0.0094
*I *13:A I *C 150.0 80.0 *L 0.0094
*N *1:3 *C 150.0 0.0
*CAP
1 *11:Y 0.0008
2 *1:1 0.0030
3 *1:2 0.0030
4 *1:3 0.0030
5 *1:4 0.0030
6 *12:A 0.0008
7 *1:5 0.0020
8 *13:A 0.0006
*RES
1 *11:Y *1:1 0.020
2 *1:1 *1:2 0.045
3 *1:2 *1:3 0.045
4 *1:3 *1:4 0.045
5 *1:4 *12:A 0.020
6 *1:3 *1:5 0.030
7 *1:5 *13:A 0.015
*END

*D_NET *2 0.0432
*CONN
*I *14:Y O *D sky130_fd_sc_hd__inv_2
*I *15:A I
*CAP
1 *14:Y 0.0008
2 *2:1 0.0024
3 *2:2 0.0024
4 *2:3 0.0024
5 *2:4 0.0024
6 *15:A 0.0008
7 *2:1 *1:1 0.0080
8 *2:2 *1:2 0.0080
9 *2:3 *1:3 0.0080
10 *2:4 *1:4 0.0080
*RES
1 *14:Y *2:1 0.020
2 *2:1 *2:2 0.045
3 *2:2 *2:3 0.045
4 *2:3 *2:4 0.045
5 *2:4 *15:A 0.020
*END
