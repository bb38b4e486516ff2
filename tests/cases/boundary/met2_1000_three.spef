// written by: epoxy-seam spef tests/cases/routes/met2_1000_three.toml -o tests/cases/boundary/met2_1000_three.spef
// (50 L segments a line, 1 FF and 1 OHM); do not edit
*SPEF "IEEE 1481-1998"
*DESIGN "met2_1000_three"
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

*D_NET *1 155.0335
*CONN
*I *4:Y O
*I *5:A I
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
50 *5:A 0.82795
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
61 *1:11 *2:11 2.27272
62 *1:12 *2:12 2.27272
63 *1:13 *2:13 2.27272
64 *1:14 *2:14 2.27272
65 *1:15 *2:15 2.27272
66 *1:16 *2:16 2.27272
67 *1:17 *2:17 2.27272
68 *1:18 *2:18 2.27272
69 *1:19 *2:19 2.27272
70 *1:20 *2:20 2.27272
71 *1:21 *2:21 2.27272
72 *1:22 *2:22 2.27272
73 *1:23 *2:23 2.27272
74 *1:24 *2:24 2.27272
75 *1:25 *2:25 2.27272
76 *1:26 *2:26 2.27272
77 *1:27 *2:27 2.27272
78 *1:28 *2:28 2.27272
79 *1:29 *2:29 2.27272
80 *1:30 *2:30 2.27272
81 *1:31 *2:31 2.27272
82 *1:32 *2:32 2.27272
83 *1:33 *2:33 2.27272
84 *1:34 *2:34 2.27272
85 *1:35 *2:35 2.27272
86 *1:36 *2:36 2.27272
87 *1:37 *2:37 2.27272
88 *1:38 *2:38 2.27272
89 *1:39 *2:39 2.27272
90 *1:40 *2:40 2.27272
91 *1:41 *2:41 2.27272
92 *1:42 *2:42 2.27272
93 *1:43 *2:43 2.27272
94 *1:44 *2:44 2.27272
95 *1:45 *2:45 2.27272
96 *1:46 *2:46 2.27272
97 *1:47 *2:47 2.27272
98 *1:48 *2:48 2.27272
99 *1:49 *2:49 2.27272
100 *5:A *7:A 2.27272
*RES
1 *4:Y *1:1 17.85714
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
50 *1:49 *5:A 17.85714
*END

*D_NET *2 232.08642
*CONN
*I *6:Y O
*I *7:A I
*CAP
1 *2:1 0.0962884
2 *2:2 0.0962884
3 *2:3 0.0962884
4 *2:4 0.0962884
5 *2:5 0.0962884
6 *2:6 0.0962884
7 *2:7 0.0962884
8 *2:8 0.0962884
9 *2:9 0.0962884
10 *2:10 0.0962884
11 *2:11 0.0962884
12 *2:12 0.0962884
13 *2:13 0.0962884
14 *2:14 0.0962884
15 *2:15 0.0962884
16 *2:16 0.0962884
17 *2:17 0.0962884
18 *2:18 0.0962884
19 *2:19 0.0962884
20 *2:20 0.0962884
21 *2:21 0.0962884
22 *2:22 0.0962884
23 *2:23 0.0962884
24 *2:24 0.0962884
25 *2:25 0.0962884
26 *2:26 0.0962884
27 *2:27 0.0962884
28 *2:28 0.0962884
29 *2:29 0.0962884
30 *2:30 0.0962884
31 *2:31 0.0962884
32 *2:32 0.0962884
33 *2:33 0.0962884
34 *2:34 0.0962884
35 *2:35 0.0962884
36 *2:36 0.0962884
37 *2:37 0.0962884
38 *2:38 0.0962884
39 *2:39 0.0962884
40 *2:40 0.0962884
41 *2:41 0.0962884
42 *2:42 0.0962884
43 *2:43 0.0962884
44 *2:44 0.0962884
45 *2:45 0.0962884
46 *2:46 0.0962884
47 *2:47 0.0962884
48 *2:48 0.0962884
49 *2:49 0.0962884
50 *7:A 0.0962884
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
61 *2:11 *1:11 2.27272
62 *2:12 *1:12 2.27272
63 *2:13 *1:13 2.27272
64 *2:14 *1:14 2.27272
65 *2:15 *1:15 2.27272
66 *2:16 *1:16 2.27272
67 *2:17 *1:17 2.27272
68 *2:18 *1:18 2.27272
69 *2:19 *1:19 2.27272
70 *2:20 *1:20 2.27272
71 *2:21 *1:21 2.27272
72 *2:22 *1:22 2.27272
73 *2:23 *1:23 2.27272
74 *2:24 *1:24 2.27272
75 *2:25 *1:25 2.27272
76 *2:26 *1:26 2.27272
77 *2:27 *1:27 2.27272
78 *2:28 *1:28 2.27272
79 *2:29 *1:29 2.27272
80 *2:30 *1:30 2.27272
81 *2:31 *1:31 2.27272
82 *2:32 *1:32 2.27272
83 *2:33 *1:33 2.27272
84 *2:34 *1:34 2.27272
85 *2:35 *1:35 2.27272
86 *2:36 *1:36 2.27272
87 *2:37 *1:37 2.27272
88 *2:38 *1:38 2.27272
89 *2:39 *1:39 2.27272
90 *2:40 *1:40 2.27272
91 *2:41 *1:41 2.27272
92 *2:42 *1:42 2.27272
93 *2:43 *1:43 2.27272
94 *2:44 *1:44 2.27272
95 *2:45 *1:45 2.27272
96 *2:46 *1:46 2.27272
97 *2:47 *1:47 2.27272
98 *2:48 *1:48 2.27272
99 *2:49 *1:49 2.27272
100 *7:A *5:A 2.27272
101 *2:1 *3:1 2.27272
102 *2:2 *3:2 2.27272
103 *2:3 *3:3 2.27272
104 *2:4 *3:4 2.27272
105 *2:5 *3:5 2.27272
106 *2:6 *3:6 2.27272
107 *2:7 *3:7 2.27272
108 *2:8 *3:8 2.27272
109 *2:9 *3:9 2.27272
110 *2:10 *3:10 2.27272
111 *2:11 *3:11 2.27272
112 *2:12 *3:12 2.27272
113 *2:13 *3:13 2.27272
114 *2:14 *3:14 2.27272
115 *2:15 *3:15 2.27272
116 *2:16 *3:16 2.27272
117 *2:17 *3:17 2.27272
118 *2:18 *3:18 2.27272
119 *2:19 *3:19 2.27272
120 *2:20 *3:20 2.27272
121 *2:21 *3:21 2.27272
122 *2:22 *3:22 2.27272
123 *2:23 *3:23 2.27272
124 *2:24 *3:24 2.27272
125 *2:25 *3:25 2.27272
126 *2:26 *3:26 2.27272
127 *2:27 *3:27 2.27272
128 *2:28 *3:28 2.27272
129 *2:29 *3:29 2.27272
130 *2:30 *3:30 2.27272
131 *2:31 *3:31 2.27272
132 *2:32 *3:32 2.27272
133 *2:33 *3:33 2.27272
134 *2:34 *3:34 2.27272
135 *2:35 *3:35 2.27272
136 *2:36 *3:36 2.27272
137 *2:37 *3:37 2.27272
138 *2:38 *3:38 2.27272
139 *2:39 *3:39 2.27272
140 *2:40 *3:40 2.27272
141 *2:41 *3:41 2.27272
142 *2:42 *3:42 2.27272
143 *2:43 *3:43 2.27272
144 *2:44 *3:44 2.27272
145 *2:45 *3:45 2.27272
146 *2:46 *3:46 2.27272
147 *2:47 *3:47 2.27272
148 *2:48 *3:48 2.27272
149 *2:49 *3:49 2.27272
150 *7:A *9:A 2.27272
*RES
1 *6:Y *2:1 17.85714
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
50 *2:49 *7:A 17.85714
*END

*D_NET *3 155.0335
*CONN
*I *8:Y O
*I *9:A I
*CAP
1 *3:1 0.82795
2 *3:2 0.82795
3 *3:3 0.82795
4 *3:4 0.82795
5 *3:5 0.82795
6 *3:6 0.82795
7 *3:7 0.82795
8 *3:8 0.82795
9 *3:9 0.82795
10 *3:10 0.82795
11 *3:11 0.82795
12 *3:12 0.82795
13 *3:13 0.82795
14 *3:14 0.82795
15 *3:15 0.82795
16 *3:16 0.82795
17 *3:17 0.82795
18 *3:18 0.82795
19 *3:19 0.82795
20 *3:20 0.82795
21 *3:21 0.82795
22 *3:22 0.82795
23 *3:23 0.82795
24 *3:24 0.82795
25 *3:25 0.82795
26 *3:26 0.82795
27 *3:27 0.82795
28 *3:28 0.82795
29 *3:29 0.82795
30 *3:30 0.82795
31 *3:31 0.82795
32 *3:32 0.82795
33 *3:33 0.82795
34 *3:34 0.82795
35 *3:35 0.82795
36 *3:36 0.82795
37 *3:37 0.82795
38 *3:38 0.82795
39 *3:39 0.82795
40 *3:40 0.82795
41 *3:41 0.82795
42 *3:42 0.82795
43 *3:43 0.82795
44 *3:44 0.82795
45 *3:45 0.82795
46 *3:46 0.82795
47 *3:47 0.82795
48 *3:48 0.82795
49 *3:49 0.82795
50 *9:A 0.82795
51 *3:1 *2:1 2.27272
52 *3:2 *2:2 2.27272
53 *3:3 *2:3 2.27272
54 *3:4 *2:4 2.27272
55 *3:5 *2:5 2.27272
56 *3:6 *2:6 2.27272
57 *3:7 *2:7 2.27272
58 *3:8 *2:8 2.27272
59 *3:9 *2:9 2.27272
60 *3:10 *2:10 2.27272
61 *3:11 *2:11 2.27272
62 *3:12 *2:12 2.27272
63 *3:13 *2:13 2.27272
64 *3:14 *2:14 2.27272
65 *3:15 *2:15 2.27272
66 *3:16 *2:16 2.27272
67 *3:17 *2:17 2.27272
68 *3:18 *2:18 2.27272
69 *3:19 *2:19 2.27272
70 *3:20 *2:20 2.27272
71 *3:21 *2:21 2.27272
72 *3:22 *2:22 2.27272
73 *3:23 *2:23 2.27272
74 *3:24 *2:24 2.27272
75 *3:25 *2:25 2.27272
76 *3:26 *2:26 2.27272
77 *3:27 *2:27 2.27272
78 *3:28 *2:28 2.27272
79 *3:29 *2:29 2.27272
80 *3:30 *2:30 2.27272
81 *3:31 *2:31 2.27272
82 *3:32 *2:32 2.27272
83 *3:33 *2:33 2.27272
84 *3:34 *2:34 2.27272
85 *3:35 *2:35 2.27272
86 *3:36 *2:36 2.27272
87 *3:37 *2:37 2.27272
88 *3:38 *2:38 2.27272
89 *3:39 *2:39 2.27272
90 *3:40 *2:40 2.27272
91 *3:41 *2:41 2.27272
92 *3:42 *2:42 2.27272
93 *3:43 *2:43 2.27272
94 *3:44 *2:44 2.27272
95 *3:45 *2:45 2.27272
96 *3:46 *2:46 2.27272
97 *3:47 *2:47 2.27272
98 *3:48 *2:48 2.27272
99 *3:49 *2:49 2.27272
100 *9:A *7:A 2.27272
*RES
1 *8:Y *3:1 17.85714
2 *3:1 *3:2 17.85714
3 *3:2 *3:3 17.85714
4 *3:3 *3:4 17.85714
5 *3:4 *3:5 17.85714
6 *3:5 *3:6 17.85714
7 *3:6 *3:7 17.85714
8 *3:7 *3:8 17.85714
9 *3:8 *3:9 17.85714
10 *3:9 *3:10 17.85714
11 *3:10 *3:11 17.85714
12 *3:11 *3:12 17.85714
13 *3:12 *3:13 17.85714
14 *3:13 *3:14 17.85714
15 *3:14 *3:15 17.85714
16 *3:15 *3:16 17.85714
17 *3:16 *3:17 17.85714
18 *3:17 *3:18 17.85714
19 *3:18 *3:19 17.85714
20 *3:19 *3:20 17.85714
21 *3:20 *3:21 17.85714
22 *3:21 *3:22 17.85714
23 *3:22 *3:23 17.85714
24 *3:23 *3:24 17.85714
25 *3:24 *3:25 17.85714
26 *3:25 *3:26 17.85714
27 *3:26 *3:27 17.85714
28 *3:27 *3:28 17.85714
29 *3:28 *3:29 17.85714
30 *3:29 *3:30 17.85714
31 *3:30 *3:31 17.85714
32 *3:31 *3:32 17.85714
33 *3:32 *3:33 17.85714
34 *3:33 *3:34 17.85714
35 *3:34 *3:35 17.85714
36 *3:35 *3:36 17.85714
37 *3:36 *3:37 17.85714
38 *3:37 *3:38 17.85714
39 *3:38 *3:39 17.85714
40 *3:39 *3:40 17.85714
41 *3:40 *3:41 17.85714
42 *3:41 *3:42 17.85714
43 *3:42 *3:43 17.85714
44 *3:43 *3:44 17.85714
45 *3:44 *3:45 17.85714
46 *3:45 *3:46 17.85714
47 *3:46 *3:47 17.85714
48 *3:47 *3:48 17.85714
49 *3:48 *3:49 17.85714
50 *3:49 *9:A 17.85714
*END
