// written by: epoxy-seam spef tests/cases/routes/met4_600_three.toml -o tests/cases/boundary/met4_600_three.spef
// (50 L segments a line, 1 FF and 1 OHM); do not edit
*SPEF "IEEE 1481-1998"
*DESIGN "met4_600_three"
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
*1 aggressor1
*2 victim
*3 aggressor2
*4 d_aggressor1
*5 r_aggressor1
*6 d_victim
*7 r_victim
*8 d_aggressor2
*9 r_aggressor2
*10 in_aggressor1
*11 out_aggressor1
*12 in_victim
*13 out_victim
*14 in_aggressor2
*15 out_aggressor2

*PORTS
*10 I
*11 O
*12 I
*13 O
*14 I
*15 O

*D_NET *1 89.08038
*CONN
*I *4:Y O
*I *5:A I
*CAP
1 *1:1 0.4850556
2 *1:2 0.4850556
3 *1:3 0.4850556
4 *1:4 0.4850556
5 *1:5 0.4850556
6 *1:6 0.4850556
7 *1:7 0.4850556
8 *1:8 0.4850556
9 *1:9 0.4850556
10 *1:10 0.4850556
11 *1:11 0.4850556
12 *1:12 0.4850556
13 *1:13 0.4850556
14 *1:14 0.4850556
15 *1:15 0.4850556
16 *1:16 0.4850556
17 *1:17 0.4850556
18 *1:18 0.4850556
19 *1:19 0.4850556
20 *1:20 0.4850556
21 *1:21 0.4850556
22 *1:22 0.4850556
23 *1:23 0.4850556
24 *1:24 0.4850556
25 *1:25 0.4850556
26 *1:26 0.4850556
27 *1:27 0.4850556
28 *1:28 0.4850556
29 *1:29 0.4850556
30 *1:30 0.4850556
31 *1:31 0.4850556
32 *1:32 0.4850556
33 *1:33 0.4850556
34 *1:34 0.4850556
35 *1:35 0.4850556
36 *1:36 0.4850556
37 *1:37 0.4850556
38 *1:38 0.4850556
39 *1:39 0.4850556
40 *1:40 0.4850556
41 *1:41 0.4850556
42 *1:42 0.4850556
43 *1:43 0.4850556
44 *1:44 0.4850556
45 *1:45 0.4850556
46 *1:46 0.4850556
47 *1:47 0.4850556
48 *1:48 0.4850556
49 *1:49 0.4850556
50 *5:A 0.4850556
51 *1:1 *2:1 1.296552
52 *1:2 *2:2 1.296552
53 *1:3 *2:3 1.296552
54 *1:4 *2:4 1.296552
55 *1:5 *2:5 1.296552
56 *1:6 *2:6 1.296552
57 *1:7 *2:7 1.296552
58 *1:8 *2:8 1.296552
59 *1:9 *2:9 1.296552
60 *1:10 *2:10 1.296552
61 *1:11 *2:11 1.296552
62 *1:12 *2:12 1.296552
63 *1:13 *2:13 1.296552
64 *1:14 *2:14 1.296552
65 *1:15 *2:15 1.296552
66 *1:16 *2:16 1.296552
67 *1:17 *2:17 1.296552
68 *1:18 *2:18 1.296552
69 *1:19 *2:19 1.296552
70 *1:20 *2:20 1.296552
71 *1:21 *2:21 1.296552
72 *1:22 *2:22 1.296552
73 *1:23 *2:23 1.296552
74 *1:24 *2:24 1.296552
75 *1:25 *2:25 1.296552
76 *1:26 *2:26 1.296552
77 *1:27 *2:27 1.296552
78 *1:28 *2:28 1.296552
79 *1:29 *2:29 1.296552
80 *1:30 *2:30 1.296552
81 *1:31 *2:31 1.296552
82 *1:32 *2:32 1.296552
83 *1:33 *2:33 1.296552
84 *1:34 *2:34 1.296552
85 *1:35 *2:35 1.296552
86 *1:36 *2:36 1.296552
87 *1:37 *2:37 1.296552
88 *1:38 *2:38 1.296552
89 *1:39 *2:39 1.296552
90 *1:40 *2:40 1.296552
91 *1:41 *2:41 1.296552
92 *1:42 *2:42 1.296552
93 *1:43 *2:43 1.296552
94 *1:44 *2:44 1.296552
95 *1:45 *2:45 1.296552
96 *1:46 *2:46 1.296552
97 *1:47 *2:47 1.296552
98 *1:48 *2:48 1.296552
99 *1:49 *2:49 1.296552
100 *5:A *7:A 1.296552
*RES
1 *4:Y *1:1 1.880004
2 *1:1 *1:2 1.880004
3 *1:2 *1:3 1.880004
4 *1:3 *1:4 1.880004
5 *1:4 *1:5 1.880004
6 *1:5 *1:6 1.880004
7 *1:6 *1:7 1.880004
8 *1:7 *1:8 1.880004
9 *1:8 *1:9 1.880004
10 *1:9 *1:10 1.880004
11 *1:10 *1:11 1.880004
12 *1:11 *1:12 1.880004
13 *1:12 *1:13 1.880004
14 *1:13 *1:14 1.880004
15 *1:14 *1:15 1.880004
16 *1:15 *1:16 1.880004
17 *1:16 *1:17 1.880004
18 *1:17 *1:18 1.880004
19 *1:18 *1:19 1.880004
20 *1:19 *1:20 1.880004
21 *1:20 *1:21 1.880004
22 *1:21 *1:22 1.880004
23 *1:22 *1:23 1.880004
24 *1:23 *1:24 1.880004
25 *1:24 *1:25 1.880004
26 *1:25 *1:26 1.880004
27 *1:26 *1:27 1.880004
28 *1:27 *1:28 1.880004
29 *1:28 *1:29 1.880004
30 *1:29 *1:30 1.880004
31 *1:30 *1:31 1.880004
32 *1:31 *1:32 1.880004
33 *1:32 *1:33 1.880004
34 *1:33 *1:34 1.880004
35 *1:34 *1:35 1.880004
36 *1:35 *1:36 1.880004
37 *1:36 *1:37 1.880004
38 *1:37 *1:38 1.880004
39 *1:38 *1:39 1.880004
40 *1:39 *1:40 1.880004
41 *1:40 *1:41 1.880004
42 *1:41 *1:42 1.880004
43 *1:42 *1:43 1.880004
44 *1:43 *1:44 1.880004
45 *1:44 *1:45 1.880004
46 *1:45 *1:46 1.880004
47 *1:46 *1:47 1.880004
48 *1:47 *1:48 1.880004
49 *1:48 *1:49 1.880004
50 *1:49 *5:A 1.880004
*END

*D_NET *2 100.193412
*CONN
*I *6:Y O
*I *7:A I
*CAP
1 *2:1 0.05904024
2 *2:2 0.05904024
3 *2:3 0.05904024
4 *2:4 0.05904024
5 *2:5 0.05904024
6 *2:6 0.05904024
7 *2:7 0.05904024
8 *2:8 0.05904024
9 *2:9 0.05904024
10 *2:10 0.05904024
11 *2:11 0.05904024
12 *2:12 0.05904024
13 *2:13 0.05904024
14 *2:14 0.05904024
15 *2:15 0.05904024
16 *2:16 0.05904024
17 *2:17 0.05904024
18 *2:18 0.05904024
19 *2:19 0.05904024
20 *2:20 0.05904024
21 *2:21 0.05904024
22 *2:22 0.05904024
23 *2:23 0.05904024
24 *2:24 0.05904024
25 *2:25 0.05904024
26 *2:26 0.05904024
27 *2:27 0.05904024
28 *2:28 0.05904024
29 *2:29 0.05904024
30 *2:30 0.05904024
31 *2:31 0.05904024
32 *2:32 0.05904024
33 *2:33 0.05904024
34 *2:34 0.05904024
35 *2:35 0.05904024
36 *2:36 0.05904024
37 *2:37 0.05904024
38 *2:38 0.05904024
39 *2:39 0.05904024
40 *2:40 0.05904024
41 *2:41 0.05904024
42 *2:42 0.05904024
43 *2:43 0.05904024
44 *2:44 0.05904024
45 *2:45 0.05904024
46 *2:46 0.05904024
47 *2:47 0.05904024
48 *2:48 0.05904024
49 *2:49 0.05904024
50 *7:A 0.05904024
51 *2:1 *1:1 1.296552
52 *2:2 *1:2 1.296552
53 *2:3 *1:3 1.296552
54 *2:4 *1:4 1.296552
55 *2:5 *1:5 1.296552
56 *2:6 *1:6 1.296552
57 *2:7 *1:7 1.296552
58 *2:8 *1:8 1.296552
59 *2:9 *1:9 1.296552
60 *2:10 *1:10 1.296552
61 *2:11 *1:11 1.296552
62 *2:12 *1:12 1.296552
63 *2:13 *1:13 1.296552
64 *2:14 *1:14 1.296552
65 *2:15 *1:15 1.296552
66 *2:16 *1:16 1.296552
67 *2:17 *1:17 1.296552
68 *2:18 *1:18 1.296552
69 *2:19 *1:19 1.296552
70 *2:20 *1:20 1.296552
71 *2:21 *1:21 1.296552
72 *2:22 *1:22 1.296552
73 *2:23 *1:23 1.296552
74 *2:24 *1:24 1.296552
75 *2:25 *1:25 1.296552
76 *2:26 *1:26 1.296552
77 *2:27 *1:27 1.296552
78 *2:28 *1:28 1.296552
79 *2:29 *1:29 1.296552
80 *2:30 *1:30 1.296552
81 *2:31 *1:31 1.296552
82 *2:32 *1:32 1.296552
83 *2:33 *1:33 1.296552
84 *2:34 *1:34 1.296552
85 *2:35 *1:35 1.296552
86 *2:36 *1:36 1.296552
87 *2:37 *1:37 1.296552
88 *2:38 *1:38 1.296552
89 *2:39 *1:39 1.296552
90 *2:40 *1:40 1.296552
91 *2:41 *1:41 1.296552
92 *2:42 *1:42 1.296552
93 *2:43 *1:43 1.296552
94 *2:44 *1:44 1.296552
95 *2:45 *1:45 1.296552
96 *2:46 *1:46 1.296552
97 *2:47 *1:47 1.296552
98 *2:48 *1:48 1.296552
99 *2:49 *1:49 1.296552
100 *7:A *5:A 1.296552
101 *2:26 *3:26 1.296552
102 *2:27 *3:27 1.296552
103 *2:28 *3:28 1.296552
104 *2:29 *3:29 1.296552
105 *2:30 *3:30 1.296552
106 *2:31 *3:31 1.296552
107 *2:32 *3:32 1.296552
108 *2:33 *3:33 1.296552
109 *2:34 *3:34 1.296552
110 *2:35 *3:35 1.296552
111 *2:36 *3:36 1.296552
112 *2:37 *3:37 1.296552
113 *2:38 *3:38 1.296552
114 *2:39 *3:39 1.296552
115 *2:40 *3:40 1.296552
116 *2:41 *3:41 1.296552
117 *2:42 *3:42 1.296552
118 *2:43 *3:43 1.296552
119 *2:44 *3:44 1.296552
120 *2:45 *3:45 1.296552
121 *2:46 *3:46 1.296552
122 *2:47 *3:47 1.296552
123 *2:48 *3:48 1.296552
124 *2:49 *3:49 1.296552
125 *7:A *9:A 1.296552
*RES
1 *6:Y *2:1 1.880004
2 *2:1 *2:2 1.880004
3 *2:2 *2:3 1.880004
4 *2:3 *2:4 1.880004
5 *2:4 *2:5 1.880004
6 *2:5 *2:6 1.880004
7 *2:6 *2:7 1.880004
8 *2:7 *2:8 1.880004
9 *2:8 *2:9 1.880004
10 *2:9 *2:10 1.880004
11 *2:10 *2:11 1.880004
12 *2:11 *2:12 1.880004
13 *2:12 *2:13 1.880004
14 *2:13 *2:14 1.880004
15 *2:14 *2:15 1.880004
16 *2:15 *2:16 1.880004
17 *2:16 *2:17 1.880004
18 *2:17 *2:18 1.880004
19 *2:18 *2:19 1.880004
20 *2:19 *2:20 1.880004
21 *2:20 *2:21 1.880004
22 *2:21 *2:22 1.880004
23 *2:22 *2:23 1.880004
24 *2:23 *2:24 1.880004
25 *2:24 *2:25 1.880004
26 *2:25 *2:26 1.880004
27 *2:26 *2:27 1.880004
28 *2:27 *2:28 1.880004
29 *2:28 *2:29 1.880004
30 *2:29 *2:30 1.880004
31 *2:30 *2:31 1.880004
32 *2:31 *2:32 1.880004
33 *2:32 *2:33 1.880004
34 *2:33 *2:34 1.880004
35 *2:34 *2:35 1.880004
36 *2:35 *2:36 1.880004
37 *2:36 *2:37 1.880004
38 *2:37 *2:38 1.880004
39 *2:38 *2:39 1.880004
40 *2:39 *2:40 1.880004
41 *2:40 *2:41 1.880004
42 *2:41 *2:42 1.880004
43 *2:42 *2:43 1.880004
44 *2:43 *2:44 1.880004
45 *2:44 *2:45 1.880004
46 *2:45 *2:46 1.880004
47 *2:46 *2:47 1.880004
48 *2:47 *2:48 1.880004
49 *2:48 *2:49 1.880004
50 *2:49 *7:A 1.880004
*END

*D_NET *3 56.66658
*CONN
*I *8:Y O
*I *9:A I
*CAP
1 *3:1 0.4850556
2 *3:2 0.4850556
3 *3:3 0.4850556
4 *3:4 0.4850556
5 *3:5 0.4850556
6 *3:6 0.4850556
7 *3:7 0.4850556
8 *3:8 0.4850556
9 *3:9 0.4850556
10 *3:10 0.4850556
11 *3:11 0.4850556
12 *3:12 0.4850556
13 *3:13 0.4850556
14 *3:14 0.4850556
15 *3:15 0.4850556
16 *3:16 0.4850556
17 *3:17 0.4850556
18 *3:18 0.4850556
19 *3:19 0.4850556
20 *3:20 0.4850556
21 *3:21 0.4850556
22 *3:22 0.4850556
23 *3:23 0.4850556
24 *3:24 0.4850556
25 *3:25 0.4850556
26 *3:26 0.4850556
27 *3:27 0.4850556
28 *3:28 0.4850556
29 *3:29 0.4850556
30 *3:30 0.4850556
31 *3:31 0.4850556
32 *3:32 0.4850556
33 *3:33 0.4850556
34 *3:34 0.4850556
35 *3:35 0.4850556
36 *3:36 0.4850556
37 *3:37 0.4850556
38 *3:38 0.4850556
39 *3:39 0.4850556
40 *3:40 0.4850556
41 *3:41 0.4850556
42 *3:42 0.4850556
43 *3:43 0.4850556
44 *3:44 0.4850556
45 *3:45 0.4850556
46 *3:46 0.4850556
47 *3:47 0.4850556
48 *3:48 0.4850556
49 *3:49 0.4850556
50 *9:A 0.4850556
51 *3:26 *2:26 1.296552
52 *3:27 *2:27 1.296552
53 *3:28 *2:28 1.296552
54 *3:29 *2:29 1.296552
55 *3:30 *2:30 1.296552
56 *3:31 *2:31 1.296552
57 *3:32 *2:32 1.296552
58 *3:33 *2:33 1.296552
59 *3:34 *2:34 1.296552
60 *3:35 *2:35 1.296552
61 *3:36 *2:36 1.296552
62 *3:37 *2:37 1.296552
63 *3:38 *2:38 1.296552
64 *3:39 *2:39 1.296552
65 *3:40 *2:40 1.296552
66 *3:41 *2:41 1.296552
67 *3:42 *2:42 1.296552
68 *3:43 *2:43 1.296552
69 *3:44 *2:44 1.296552
70 *3:45 *2:45 1.296552
71 *3:46 *2:46 1.296552
72 *3:47 *2:47 1.296552
73 *3:48 *2:48 1.296552
74 *3:49 *2:49 1.296552
75 *9:A *7:A 1.296552
*RES
1 *8:Y *3:1 1.880004
2 *3:1 *3:2 1.880004
3 *3:2 *3:3 1.880004
4 *3:3 *3:4 1.880004
5 *3:4 *3:5 1.880004
6 *3:5 *3:6 1.880004
7 *3:6 *3:7 1.880004
8 *3:7 *3:8 1.880004
9 *3:8 *3:9 1.880004
10 *3:9 *3:10 1.880004
11 *3:10 *3:11 1.880004
12 *3:11 *3:12 1.880004
13 *3:12 *3:13 1.880004
14 *3:13 *3:14 1.880004
15 *3:14 *3:15 1.880004
16 *3:15 *3:16 1.880004
17 *3:16 *3:17 1.880004
18 *3:17 *3:18 1.880004
19 *3:18 *3:19 1.880004
20 *3:19 *3:20 1.880004
21 *3:20 *3:21 1.880004
22 *3:21 *3:22 1.880004
23 *3:22 *3:23 1.880004
24 *3:23 *3:24 1.880004
25 *3:24 *3:25 1.880004
26 *3:25 *3:26 1.880004
27 *3:26 *3:27 1.880004
28 *3:27 *3:28 1.880004
29 *3:28 *3:29 1.880004
30 *3:29 *3:30 1.880004
31 *3:30 *3:31 1.880004
32 *3:31 *3:32 1.880004
33 *3:32 *3:33 1.880004
34 *3:33 *3:34 1.880004
35 *3:34 *3:35 1.880004
36 *3:35 *3:36 1.880004
37 *3:36 *3:37 1.880004
38 *3:37 *3:38 1.880004
39 *3:38 *3:39 1.880004
40 *3:39 *3:40 1.880004
41 *3:40 *3:41 1.880004
42 *3:41 *3:42 1.880004
43 *3:42 *3:43 1.880004
44 *3:43 *3:44 1.880004
45 *3:44 *3:45 1.880004
46 *3:45 *3:46 1.880004
47 *3:46 *3:47 1.880004
48 *3:47 *3:48 1.880004
49 *3:48 *3:49 1.880004
50 *3:49 *9:A 1.880004
*END
