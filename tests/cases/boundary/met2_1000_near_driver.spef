// written by: epoxy-seam spef tests/cases/routes/met2_1000_near_driver.toml -o tests/cases/boundary/met2_1000_near_driver.spef
// (50 L segments a line, 1 FF and 1 OHM); do not edit
*SPEF "IEEE 1481-1998"
*DESIGN "met2_1000_near_driver"
*DATE ""
*VENDOR "epoxy-seam"
*PROGRAM "epoxy-seam"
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
*7 in_victim
*8 out_victim
*9 in_aggressor
*10 out_aggressor

*PORTS
*7 I
*8 O
*9 I
*10 O

*D_NET *1 64.1247
*CONN
*I *3:Y O
*I *4:A I
*CAP
1 *1:1 0.82795
2 *1:2 0.82795
3 *1:3 0.82795
4 *1:4 0.82795
5 *1:5 0.82795
6 *1:6 0.82795
7 *1:7 0.82795
8 *1:8 0.82795
9 *1:9 0.82795
10 *1:10 0.82795
11 *1:11 0.82795
12 *1:12 0.82795
13 *1:13 0.82795
14 *1:14 0.82795
15 *1:15 0.82795
16 *1:16 0.82795
17 *1:17 0.82795
18 *1:18 0.82795
19 *1:19 0.82795
20 *1:20 0.82795
21 *1:21 0.82795
22 *1:22 0.82795
23 *1:23 0.82795
24 *1:24 0.82795
25 *1:25 0.82795
26 *1:26 0.82795
27 *1:27 0.82795
28 *1:28 0.82795
29 *1:29 0.82795
30 *1:30 0.82795
31 *1:31 0.82795
32 *1:32 0.82795
33 *1:33 0.82795
34 *1:34 0.82795
35 *1:35 0.82795
36 *1:36 0.82795
37 *1:37 0.82795
38 *1:38 0.82795
39 *1:39 0.82795
40 *1:40 0.82795
41 *1:41 0.82795
42 *1:42 0.82795
43 *1:43 0.82795
44 *1:44 0.82795
45 *1:45 0.82795
46 *1:46 0.82795
47 *1:47 0.82795
48 *1:48 0.82795
49 *1:49 0.82795
50 *4:A 0.82795
51 *1:1 *2:1 2.27272
52 *1:2 *2:2 2.27272
53 *1:3 *2:3 2.27272
54 *1:4 *2:4 2.27272
55 *1:5 *2:5 2.27272
56 *1:6 *2:6 2.27272
57 *1:7 *2:7 2.27272
58 *1:8 *2:8 2.27272
59 *1:9 *2:9 2.27272
60 *1:10 *2:10 2.27272
*RES
1 *3:Y *1:1 17.85714
2 *1:1 *1:2 17.85714
3 *1:2 *1:3 17.85714
4 *1:3 *1:4 17.85714
5 *1:4 *1:5 17.85714
6 *1:5 *1:6 17.85714
7 *1:6 *1:7 17.85714
8 *1:7 *1:8 17.85714
9 *1:8 *1:9 17.85714
10 *1:9 *1:10 17.85714
11 *1:10 *1:11 17.85714
12 *1:11 *1:12 17.85714
13 *1:12 *1:13 17.85714
14 *1:13 *1:14 17.85714
15 *1:14 *1:15 17.85714
16 *1:15 *1:16 17.85714
17 *1:16 *1:17 17.85714
18 *1:17 *1:18 17.85714
19 *1:18 *1:19 17.85714
20 *1:19 *1:20 17.85714
21 *1:20 *1:21 17.85714
22 *1:21 *1:22 17.85714
23 *1:22 *1:23 17.85714
24 *1:23 *1:24 17.85714
25 *1:24 *1:25 17.85714
26 *1:25 *1:26 17.85714
27 *1:26 *1:27 17.85714
28 *1:27 *1:28 17.85714
29 *1:28 *1:29 17.85714
30 *1:29 *1:30 17.85714
31 *1:30 *1:31 17.85714
32 *1:31 *1:32 17.85714
33 *1:32 *1:33 17.85714
34 *1:33 *1:34 17.85714
35 *1:34 *1:35 17.85714
36 *1:35 *1:36 17.85714
37 *1:36 *1:37 17.85714
38 *1:37 *1:38 17.85714
39 *1:38 *1:39 17.85714
40 *1:39 *1:40 17.85714
41 *1:40 *1:41 17.85714
42 *1:41 *1:42 17.85714
43 *1:42 *1:43 17.85714
44 *1:43 *1:44 17.85714
45 *1:44 *1:45 17.85714
46 *1:45 *1:46 17.85714
47 *1:46 *1:47 17.85714
48 *1:47 *1:48 17.85714
49 *1:48 *1:49 17.85714
50 *1:49 *4:A 17.85714
*END

*D_NET *2 64.1247
*CONN
*I *5:Y O
*I *6:A I
*CAP
1 *2:1 0.82795
2 *2:2 0.82795
3 *2:3 0.82795
4 *2:4 0.82795
5 *2:5 0.82795
6 *2:6 0.82795
7 *2:7 0.82795
8 *2:8 0.82795
9 *2:9 0.82795
10 *2:10 0.82795
11 *2:11 0.82795
12 *2:12 0.82795
13 *2:13 0.82795
14 *2:14 0.82795
15 *2:15 0.82795
16 *2:16 0.82795
17 *2:17 0.82795
18 *2:18 0.82795
19 *2:19 0.82795
20 *2:20 0.82795
21 *2:21 0.82795
22 *2:22 0.82795
23 *2:23 0.82795
24 *2:24 0.82795
25 *2:25 0.82795
26 *2:26 0.82795
27 *2:27 0.82795
28 *2:28 0.82795
29 *2:29 0.82795
30 *2:30 0.82795
31 *2:31 0.82795
32 *2:32 0.82795
33 *2:33 0.82795
34 *2:34 0.82795
35 *2:35 0.82795
36 *2:36 0.82795
37 *2:37 0.82795
38 *2:38 0.82795
39 *2:39 0.82795
40 *2:40 0.82795
41 *2:41 0.82795
42 *2:42 0.82795
43 *2:43 0.82795
44 *2:44 0.82795
45 *2:45 0.82795
46 *2:46 0.82795
47 *2:47 0.82795
48 *2:48 0.82795
49 *2:49 0.82795
50 *6:A 0.82795
51 *2:1 *1:1 2.27272
52 *2:2 *1:2 2.27272
53 *2:3 *1:3 2.27272
54 *2:4 *1:4 2.27272
55 *2:5 *1:5 2.27272
56 *2:6 *1:6 2.27272
57 *2:7 *1:7 2.27272
58 *2:8 *1:8 2.27272
59 *2:9 *1:9 2.27272
60 *2:10 *1:10 2.27272
*RES
1 *5:Y *2:1 17.85714
2 *2:1 *2:2 17.85714
3 *2:2 *2:3 17.85714
4 *2:3 *2:4 17.85714
5 *2:4 *2:5 17.85714
6 *2:5 *2:6 17.85714
7 *2:6 *2:7 17.85714
8 *2:7 *2:8 17.85714
9 *2:8 *2:9 17.85714
10 *2:9 *2:10 17.85714
11 *2:10 *2:11 17.85714
12 *2:11 *2:12 17.85714
13 *2:12 *2:13 17.85714
14 *2:13 *2:14 17.85714
15 *2:14 *2:15 17.85714
16 *2:15 *2:16 17.85714
17 *2:16 *2:17 17.85714
18 *2:17 *2:18 17.85714
19 *2:18 *2:19 17.85714
20 *2:19 *2:20 17.85714
21 *2:20 *2:21 17.85714
22 *2:21 *2:22 17.85714
23 *2:22 *2:23 17.85714
24 *2:23 *2:24 17.85714
25 *2:24 *2:25 17.85714
26 *2:25 *2:26 17.85714
27 *2:26 *2:27 17.85714
28 *2:27 *2:28 17.85714
29 *2:28 *2:29 17.85714
30 *2:29 *2:30 17.85714
31 *2:30 *2:31 17.85714
32 *2:31 *2:32 17.85714
33 *2:32 *2:33 17.85714
34 *2:33 *2:34 17.85714
35 *2:34 *2:35 17.85714
36 *2:35 *2:36 17.85714
37 *2:36 *2:37 17.85714
38 *2:37 *2:38 17.85714
39 *2:38 *2:39 17.85714
40 *2:39 *2:40 17.85714
41 *2:40 *2:41 17.85714
42 *2:41 *2:42 17.85714
43 *2:42 *2:43 17.85714
44 *2:43 *2:44 17.85714
45 *2:44 *2:45 17.85714
46 *2:45 *2:46 17.85714
47 *2:46 *2:47 17.85714
48 *2:47 *2:48 17.85714
49 *2:48 *2:49 17.85714
50 *2:49 *6:A 17.85714
*END
