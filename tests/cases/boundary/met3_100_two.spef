// written by: epoxy-seam spef tests/cases/routes/met3_100_two.toml -o tests/cases/boundary/met3_100_two.spef
// (50 L segments a line, 1 FF and 1 OHM); do not edit
*SPEF "IEEE 1481-1998"
*DESIGN "met3_100_two"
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

*D_NET *1 15.25941
*CONN
*I *3:Y O
*I *4:A I
*CAP
1 *1:1 0.0937602
2 *1:2 0.0937602
3 *1:3 0.0937602
4 *1:4 0.0937602
5 *1:5 0.0937602
6 *1:6 0.0937602
7 *1:7 0.0937602
8 *1:8 0.0937602
9 *1:9 0.0937602
10 *1:10 0.0937602
11 *1:11 0.0937602
12 *1:12 0.0937602
13 *1:13 0.0937602
14 *1:14 0.0937602
15 *1:15 0.0937602
16 *1:16 0.0937602
17 *1:17 0.0937602
18 *1:18 0.0937602
19 *1:19 0.0937602
20 *1:20 0.0937602
21 *1:21 0.0937602
22 *1:22 0.0937602
23 *1:23 0.0937602
24 *1:24 0.0937602
25 *1:25 0.0937602
26 *1:26 0.0937602
27 *1:27 0.0937602
28 *1:28 0.0937602
29 *1:29 0.0937602
30 *1:30 0.0937602
31 *1:31 0.0937602
32 *1:32 0.0937602
33 *1:33 0.0937602
34 *1:34 0.0937602
35 *1:35 0.0937602
36 *1:36 0.0937602
37 *1:37 0.0937602
38 *1:38 0.0937602
39 *1:39 0.0937602
40 *1:40 0.0937602
41 *1:41 0.0937602
42 *1:42 0.0937602
43 *1:43 0.0937602
44 *1:44 0.0937602
45 *1:45 0.0937602
46 *1:46 0.0937602
47 *1:47 0.0937602
48 *1:48 0.0937602
49 *1:49 0.0937602
50 *4:A 0.0937602
51 *1:1 *2:1 0.211428
52 *1:2 *2:2 0.211428
53 *1:3 *2:3 0.211428
54 *1:4 *2:4 0.211428
55 *1:5 *2:5 0.211428
56 *1:6 *2:6 0.211428
57 *1:7 *2:7 0.211428
58 *1:8 *2:8 0.211428
59 *1:9 *2:9 0.211428
60 *1:10 *2:10 0.211428
61 *1:11 *2:11 0.211428
62 *1:12 *2:12 0.211428
63 *1:13 *2:13 0.211428
64 *1:14 *2:14 0.211428
65 *1:15 *2:15 0.211428
66 *1:16 *2:16 0.211428
67 *1:17 *2:17 0.211428
68 *1:18 *2:18 0.211428
69 *1:19 *2:19 0.211428
70 *1:20 *2:20 0.211428
71 *1:21 *2:21 0.211428
72 *1:22 *2:22 0.211428
73 *1:23 *2:23 0.211428
74 *1:24 *2:24 0.211428
75 *1:25 *2:25 0.211428
76 *1:26 *2:26 0.211428
77 *1:27 *2:27 0.211428
78 *1:28 *2:28 0.211428
79 *1:29 *2:29 0.211428
80 *1:30 *2:30 0.211428
81 *1:31 *2:31 0.211428
82 *1:32 *2:32 0.211428
83 *1:33 *2:33 0.211428
84 *1:34 *2:34 0.211428
85 *1:35 *2:35 0.211428
86 *1:36 *2:36 0.211428
87 *1:37 *2:37 0.211428
88 *1:38 *2:38 0.211428
89 *1:39 *2:39 0.211428
90 *1:40 *2:40 0.211428
91 *1:41 *2:41 0.211428
92 *1:42 *2:42 0.211428
93 *1:43 *2:43 0.211428
94 *1:44 *2:44 0.211428
95 *1:45 *2:45 0.211428
96 *1:46 *2:46 0.211428
97 *1:47 *2:47 0.211428
98 *1:48 *2:48 0.211428
99 *1:49 *2:49 0.211428
100 *4:A *6:A 0.211428
*RES
1 *3:Y *1:1 0.313334
2 *1:1 *1:2 0.313334
3 *1:2 *1:3 0.313334
4 *1:3 *1:4 0.313334
5 *1:4 *1:5 0.313334
6 *1:5 *1:6 0.313334
7 *1:6 *1:7 0.313334
8 *1:7 *1:8 0.313334
9 *1:8 *1:9 0.313334
10 *1:9 *1:10 0.313334
11 *1:10 *1:11 0.313334
12 *1:11 *1:12 0.313334
13 *1:12 *1:13 0.313334
14 *1:13 *1:14 0.313334
15 *1:14 *1:15 0.313334
16 *1:15 *1:16 0.313334
17 *1:16 *1:17 0.313334
18 *1:17 *1:18 0.313334
19 *1:18 *1:19 0.313334
20 *1:19 *1:20 0.313334
21 *1:20 *1:21 0.313334
22 *1:21 *1:22 0.313334
23 *1:22 *1:23 0.313334
24 *1:23 *1:24 0.313334
25 *1:24 *1:25 0.313334
26 *1:25 *1:26 0.313334
27 *1:26 *1:27 0.313334
28 *1:27 *1:28 0.313334
29 *1:28 *1:29 0.313334
30 *1:29 *1:30 0.313334
31 *1:30 *1:31 0.313334
32 *1:31 *1:32 0.313334
33 *1:32 *1:33 0.313334
34 *1:33 *1:34 0.313334
35 *1:34 *1:35 0.313334
36 *1:35 *1:36 0.313334
37 *1:36 *1:37 0.313334
38 *1:37 *1:38 0.313334
39 *1:38 *1:39 0.313334
40 *1:39 *1:40 0.313334
41 *1:40 *1:41 0.313334
42 *1:41 *1:42 0.313334
43 *1:42 *1:43 0.313334
44 *1:43 *1:44 0.313334
45 *1:44 *1:45 0.313334
46 *1:45 *1:46 0.313334
47 *1:46 *1:47 0.313334
48 *1:47 *1:48 0.313334
49 *1:48 *1:49 0.313334
50 *1:49 *4:A 0.313334
*END

*D_NET *2 15.25941
*CONN
*I *5:Y O
*I *6:A I
*CAP
1 *2:1 0.0937602
2 *2:2 0.0937602
3 *2:3 0.0937602
4 *2:4 0.0937602
5 *2:5 0.0937602
6 *2:6 0.0937602
7 *2:7 0.0937602
8 *2:8 0.0937602
9 *2:9 0.0937602
10 *2:10 0.0937602
11 *2:11 0.0937602
12 *2:12 0.0937602
13 *2:13 0.0937602
14 *2:14 0.0937602
15 *2:15 0.0937602
16 *2:16 0.0937602
17 *2:17 0.0937602
18 *2:18 0.0937602
19 *2:19 0.0937602
20 *2:20 0.0937602
21 *2:21 0.0937602
22 *2:22 0.0937602
23 *2:23 0.0937602
24 *2:24 0.0937602
25 *2:25 0.0937602
26 *2:26 0.0937602
27 *2:27 0.0937602
28 *2:28 0.0937602
29 *2:29 0.0937602
30 *2:30 0.0937602
31 *2:31 0.0937602
32 *2:32 0.0937602
33 *2:33 0.0937602
34 *2:34 0.0937602
35 *2:35 0.0937602
36 *2:36 0.0937602
37 *2:37 0.0937602
38 *2:38 0.0937602
39 *2:39 0.0937602
40 *2:40 0.0937602
41 *2:41 0.0937602
42 *2:42 0.0937602
43 *2:43 0.0937602
44 *2:44 0.0937602
45 *2:45 0.0937602
46 *2:46 0.0937602
47 *2:47 0.0937602
48 *2:48 0.0937602
49 *2:49 0.0937602
50 *6:A 0.0937602
51 *2:1 *1:1 0.211428
52 *2:2 *1:2 0.211428
53 *2:3 *1:3 0.211428
54 *2:4 *1:4 0.211428
55 *2:5 *1:5 0.211428
56 *2:6 *1:6 0.211428
57 *2:7 *1:7 0.211428
58 *2:8 *1:8 0.211428
59 *2:9 *1:9 0.211428
60 *2:10 *1:10 0.211428
61 *2:11 *1:11 0.211428
62 *2:12 *1:12 0.211428
63 *2:13 *1:13 0.211428
64 *2:14 *1:14 0.211428
65 *2:15 *1:15 0.211428
66 *2:16 *1:16 0.211428
67 *2:17 *1:17 0.211428
68 *2:18 *1:18 0.211428
69 *2:19 *1:19 0.211428
70 *2:20 *1:20 0.211428
71 *2:21 *1:21 0.211428
72 *2:22 *1:22 0.211428
73 *2:23 *1:23 0.211428
74 *2:24 *1:24 0.211428
75 *2:25 *1:25 0.211428
76 *2:26 *1:26 0.211428
77 *2:27 *1:27 0.211428
78 *2:28 *1:28 0.211428
79 *2:29 *1:29 0.211428
80 *2:30 *1:30 0.211428
81 *2:31 *1:31 0.211428
82 *2:32 *1:32 0.211428
83 *2:33 *1:33 0.211428
84 *2:34 *1:34 0.211428
85 *2:35 *1:35 0.211428
86 *2:36 *1:36 0.211428
87 *2:37 *1:37 0.211428
88 *2:38 *1:38 0.211428
89 *2:39 *1:39 0.211428
90 *2:40 *1:40 0.211428
91 *2:41 *1:41 0.211428
92 *2:42 *1:42 0.211428
93 *2:43 *1:43 0.211428
94 *2:44 *1:44 0.211428
95 *2:45 *1:45 0.211428
96 *2:46 *1:46 0.211428
97 *2:47 *1:47 0.211428
98 *2:48 *1:48 0.211428
99 *2:49 *1:49 0.211428
100 *6:A *4:A 0.211428
*RES
1 *5:Y *2:1 0.313334
2 *2:1 *2:2 0.313334
3 *2:2 *2:3 0.313334
4 *2:3 *2:4 0.313334
5 *2:4 *2:5 0.313334
6 *2:5 *2:6 0.313334
7 *2:6 *2:7 0.313334
8 *2:7 *2:8 0.313334
9 *2:8 *2:9 0.313334
10 *2:9 *2:10 0.313334
11 *2:10 *2:11 0.313334
12 *2:11 *2:12 0.313334
13 *2:12 *2:13 0.313334
14 *2:13 *2:14 0.313334
15 *2:14 *2:15 0.313334
16 *2:15 *2:16 0.313334
17 *2:16 *2:17 0.313334
18 *2:17 *2:18 0.313334
19 *2:18 *2:19 0.313334
20 *2:19 *2:20 0.313334
21 *2:20 *2:21 0.313334
22 *2:21 *2:22 0.313334
23 *2:22 *2:23 0.313334
24 *2:23 *2:24 0.313334
25 *2:24 *2:25 0.313334
26 *2:25 *2:26 0.313334
27 *2:26 *2:27 0.313334
28 *2:27 *2:28 0.313334
29 *2:28 *2:29 0.313334
30 *2:29 *2:30 0.313334
31 *2:30 *2:31 0.313334
32 *2:31 *2:32 0.313334
33 *2:32 *2:33 0.313334
34 *2:33 *2:34 0.313334
35 *2:34 *2:35 0.313334
36 *2:35 *2:36 0.313334
37 *2:36 *2:37 0.313334
38 *2:37 *2:38 0.313334
39 *2:38 *2:39 0.313334
40 *2:39 *2:40 0.313334
41 *2:40 *2:41 0.313334
42 *2:41 *2:42 0.313334
43 *2:42 *2:43 0.313334
44 *2:43 *2:44 0.313334
45 *2:44 *2:45 0.313334
46 *2:45 *2:46 0.313334
47 *2:46 *2:47 0.313334
48 *2:47 *2:48 0.313334
49 *2:48 *2:49 0.313334
50 *2:49 *6:A 0.313334
*END
