// written by: epoxy-seam spef tests/cases/routes/met1_500_two.toml -o tests/cases/boundary/met1_500_two.spef
// (50 L segments a line, 1 FF and 1 OHM); do not edit
*SPEF "IEEE 1481-1998"
*DESIGN "met1_500_two"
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

*D_NET *1 79.442
*CONN
*I *3:Y O
*I *4:A I
*CAP
1 *1:1 0.46063
2 *1:2 0.46063
3 *1:3 0.46063
4 *1:4 0.46063
5 *1:5 0.46063
6 *1:6 0.46063
7 *1:7 0.46063
8 *1:8 0.46063
9 *1:9 0.46063
10 *1:10 0.46063
11 *1:11 0.46063
12 *1:12 0.46063
13 *1:13 0.46063
14 *1:14 0.46063
15 *1:15 0.46063
16 *1:16 0.46063
17 *1:17 0.46063
18 *1:18 0.46063
19 *1:19 0.46063
20 *1:20 0.46063
21 *1:21 0.46063
22 *1:22 0.46063
23 *1:23 0.46063
24 *1:24 0.46063
25 *1:25 0.46063
26 *1:26 0.46063
27 *1:27 0.46063
28 *1:28 0.46063
29 *1:29 0.46063
30 *1:30 0.46063
31 *1:31 0.46063
32 *1:32 0.46063
33 *1:33 0.46063
34 *1:34 0.46063
35 *1:35 0.46063
36 *1:36 0.46063
37 *1:37 0.46063
38 *1:38 0.46063
39 *1:39 0.46063
40 *1:40 0.46063
41 *1:41 0.46063
42 *1:42 0.46063
43 *1:43 0.46063
44 *1:44 0.46063
45 *1:45 0.46063
46 *1:46 0.46063
47 *1:47 0.46063
48 *1:48 0.46063
49 *1:49 0.46063
50 *4:A 0.46063
51 *1:1 *2:1 1.12821
52 *1:2 *2:2 1.12821
53 *1:3 *2:3 1.12821
54 *1:4 *2:4 1.12821
55 *1:5 *2:5 1.12821
56 *1:6 *2:6 1.12821
57 *1:7 *2:7 1.12821
58 *1:8 *2:8 1.12821
59 *1:9 *2:9 1.12821
60 *1:10 *2:10 1.12821
61 *1:11 *2:11 1.12821
62 *1:12 *2:12 1.12821
63 *1:13 *2:13 1.12821
64 *1:14 *2:14 1.12821
65 *1:15 *2:15 1.12821
66 *1:16 *2:16 1.12821
67 *1:17 *2:17 1.12821
68 *1:18 *2:18 1.12821
69 *1:19 *2:19 1.12821
70 *1:20 *2:20 1.12821
71 *1:21 *2:21 1.12821
72 *1:22 *2:22 1.12821
73 *1:23 *2:23 1.12821
74 *1:24 *2:24 1.12821
75 *1:25 *2:25 1.12821
76 *1:26 *2:26 1.12821
77 *1:27 *2:27 1.12821
78 *1:28 *2:28 1.12821
79 *1:29 *2:29 1.12821
80 *1:30 *2:30 1.12821
81 *1:31 *2:31 1.12821
82 *1:32 *2:32 1.12821
83 *1:33 *2:33 1.12821
84 *1:34 *2:34 1.12821
85 *1:35 *2:35 1.12821
86 *1:36 *2:36 1.12821
87 *1:37 *2:37 1.12821
88 *1:38 *2:38 1.12821
89 *1:39 *2:39 1.12821
90 *1:40 *2:40 1.12821
91 *1:41 *2:41 1.12821
92 *1:42 *2:42 1.12821
93 *1:43 *2:43 1.12821
94 *1:44 *2:44 1.12821
95 *1:45 *2:45 1.12821
96 *1:46 *2:46 1.12821
97 *1:47 *2:47 1.12821
98 *1:48 *2:48 1.12821
99 *1:49 *2:49 1.12821
100 *4:A *6:A 1.12821
*RES
1 *3:Y *1:1 8.92858
2 *1:1 *1:2 8.92858
3 *1:2 *1:3 8.92858
4 *1:3 *1:4 8.92858
5 *1:4 *1:5 8.92858
6 *1:5 *1:6 8.92858
7 *1:6 *1:7 8.92858
8 *1:7 *1:8 8.92858
9 *1:8 *1:9 8.92858
10 *1:9 *1:10 8.92858
11 *1:10 *1:11 8.92858
12 *1:11 *1:12 8.92858
13 *1:12 *1:13 8.92858
14 *1:13 *1:14 8.92858
15 *1:14 *1:15 8.92858
16 *1:15 *1:16 8.92858
17 *1:16 *1:17 8.92858
18 *1:17 *1:18 8.92858
19 *1:18 *1:19 8.92858
20 *1:19 *1:20 8.92858
21 *1:20 *1:21 8.92858
22 *1:21 *1:22 8.92858
23 *1:22 *1:23 8.92858
24 *1:23 *1:24 8.92858
25 *1:24 *1:25 8.92858
26 *1:25 *1:26 8.92858
27 *1:26 *1:27 8.92858
28 *1:27 *1:28 8.92858
29 *1:28 *1:29 8.92858
30 *1:29 *1:30 8.92858
31 *1:30 *1:31 8.92858
32 *1:31 *1:32 8.92858
33 *1:32 *1:33 8.92858
34 *1:33 *1:34 8.92858
35 *1:34 *1:35 8.92858
36 *1:35 *1:36 8.92858
37 *1:36 *1:37 8.92858
38 *1:37 *1:38 8.92858
39 *1:38 *1:39 8.92858
40 *1:39 *1:40 8.92858
41 *1:40 *1:41 8.92858
42 *1:41 *1:42 8.92858
43 *1:42 *1:43 8.92858
44 *1:43 *1:44 8.92858
45 *1:44 *1:45 8.92858
46 *1:45 *1:46 8.92858
47 *1:46 *1:47 8.92858
48 *1:47 *1:48 8.92858
49 *1:48 *1:49 8.92858
50 *1:49 *4:A 8.92858
*END

*D_NET *2 79.442
*CONN
*I *5:Y O
*I *6:A I
*CAP
1 *2:1 0.46063
2 *2:2 0.46063
3 *2:3 0.46063
4 *2:4 0.46063
5 *2:5 0.46063
6 *2:6 0.46063
7 *2:7 0.46063
8 *2:8 0.46063
9 *2:9 0.46063
10 *2:10 0.46063
11 *2:11 0.46063
12 *2:12 0.46063
13 *2:13 0.46063
14 *2:14 0.46063
15 *2:15 0.46063
16 *2:16 0.46063
17 *2:17 0.46063
18 *2:18 0.46063
19 *2:19 0.46063
20 *2:20 0.46063
21 *2:21 0.46063
22 *2:22 0.46063
23 *2:23 0.46063
24 *2:24 0.46063
25 *2:25 0.46063
26 *2:26 0.46063
27 *2:27 0.46063
28 *2:28 0.46063
29 *2:29 0.46063
30 *2:30 0.46063
31 *2:31 0.46063
32 *2:32 0.46063
33 *2:33 0.46063
34 *2:34 0.46063
35 *2:35 0.46063
36 *2:36 0.46063
37 *2:37 0.46063
38 *2:38 0.46063
39 *2:39 0.46063
40 *2:40 0.46063
41 *2:41 0.46063
42 *2:42 0.46063
43 *2:43 0.46063
44 *2:44 0.46063
45 *2:45 0.46063
46 *2:46 0.46063
47 *2:47 0.46063
48 *2:48 0.46063
49 *2:49 0.46063
50 *6:A 0.46063
51 *2:1 *1:1 1.12821
52 *2:2 *1:2 1.12821
53 *2:3 *1:3 1.12821
54 *2:4 *1:4 1.12821
55 *2:5 *1:5 1.12821
56 *2:6 *1:6 1.12821
57 *2:7 *1:7 1.12821
58 *2:8 *1:8 1.12821
59 *2:9 *1:9 1.12821
60 *2:10 *1:10 1.12821
61 *2:11 *1:11 1.12821
62 *2:12 *1:12 1.12821
63 *2:13 *1:13 1.12821
64 *2:14 *1:14 1.12821
65 *2:15 *1:15 1.12821
66 *2:16 *1:16 1.12821
67 *2:17 *1:17 1.12821
68 *2:18 *1:18 1.12821
69 *2:19 *1:19 1.12821
70 *2:20 *1:20 1.12821
71 *2:21 *1:21 1.12821
72 *2:22 *1:22 1.12821
73 *2:23 *1:23 1.12821
74 *2:24 *1:24 1.12821
75 *2:25 *1:25 1.12821
76 *2:26 *1:26 1.12821
77 *2:27 *1:27 1.12821
78 *2:28 *1:28 1.12821
79 *2:29 *1:29 1.12821
80 *2:30 *1:30 1.12821
81 *2:31 *1:31 1.12821
82 *2:32 *1:32 1.12821
83 *2:33 *1:33 1.12821
84 *2:34 *1:34 1.12821
85 *2:35 *1:35 1.12821
86 *2:36 *1:36 1.12821
87 *2:37 *1:37 1.12821
88 *2:38 *1:38 1.12821
89 *2:39 *1:39 1.12821
90 *2:40 *1:40 1.12821
91 *2:41 *1:41 1.12821
92 *2:42 *1:42 1.12821
93 *2:43 *1:43 1.12821
94 *2:44 *1:44 1.12821
95 *2:45 *1:45 1.12821
96 *2:46 *1:46 1.12821
97 *2:47 *1:47 1.12821
98 *2:48 *1:48 1.12821
99 *2:49 *1:49 1.12821
100 *6:A *4:A 1.12821
*RES
1 *5:Y *2:1 8.92858
2 *2:1 *2:2 8.92858
3 *2:2 *2:3 8.92858
4 *2:3 *2:4 8.92858
5 *2:4 *2:5 8.92858
6 *2:5 *2:6 8.92858
7 *2:6 *2:7 8.92858
8 *2:7 *2:8 8.92858
9 *2:8 *2:9 8.92858
10 *2:9 *2:10 8.92858
11 *2:10 *2:11 8.92858
12 *2:11 *2:12 8.92858
13 *2:12 *2:13 8.92858
14 *2:13 *2:14 8.92858
15 *2:14 *2:15 8.92858
16 *2:15 *2:16 8.92858
17 *2:16 *2:17 8.92858
18 *2:17 *2:18 8.92858
19 *2:18 *2:19 8.92858
20 *2:19 *2:20 8.92858
21 *2:20 *2:21 8.92858
22 *2:21 *2:22 8.92858
23 *2:22 *2:23 8.92858
24 *2:23 *2:24 8.92858
25 *2:24 *2:25 8.92858
26 *2:25 *2:26 8.92858
27 *2:26 *2:27 8.92858
28 *2:27 *2:28 8.92858
29 *2:28 *2:29 8.92858
30 *2:29 *2:30 8.92858
31 *2:30 *2:31 8.92858
32 *2:31 *2:32 8.92858
33 *2:32 *2:33 8.92858
34 *2:33 *2:34 8.92858
35 *2:34 *2:35 8.92858
36 *2:35 *2:36 8.92858
37 *2:36 *2:37 8.92858
38 *2:37 *2:38 8.92858
39 *2:38 *2:39 8.92858
40 *2:39 *2:40 8.92858
41 *2:40 *2:41 8.92858
42 *2:41 *2:42 8.92858
43 *2:42 *2:43 8.92858
44 *2:43 *2:44 8.92858
45 *2:44 *2:45 8.92858
46 *2:45 *2:46 8.92858
47 *2:46 *2:47 8.92858
48 *2:47 *2:48 8.92858
49 *2:48 *2:49 8.92858
50 *2:49 *6:A 8.92858
*END
