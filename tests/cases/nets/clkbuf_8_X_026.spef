// Written by abceff nets -seed 1
// Case net clkbuf_8_X_026: clkbuf_8 X driving a comb of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_026"
*DATE ""
*VENDOR "abceff"
*PROGRAM "abceff"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clkbuf_8_X_026 202.037677
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand3_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:C I *D sky130_fd_sc_hd__nand3_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__nand2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__nand2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__nand2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_026:1 0.350759856
2 clkbuf_8_X_026:2 1.10238812
3 clkbuf_8_X_026:3 0.801736814
4 clkbuf_8_X_026:4 0.801736814
5 clkbuf_8_X_026:5 0.801736814
6 clkbuf_8_X_026:6 0.801736814
7 clkbuf_8_X_026:7 0.801736814
8 clkbuf_8_X_026:8 0.801736814
9 clkbuf_8_X_026:9 0.400868407
10 clkbuf_8_X_026:10 1.10238812
11 clkbuf_8_X_026:11 0.801736814
12 clkbuf_8_X_026:12 0.801736814
13 clkbuf_8_X_026:13 0.801736814
14 clkbuf_8_X_026:14 0.801736814
15 clkbuf_8_X_026:15 0.801736814
16 clkbuf_8_X_026:16 0.801736814
17 clkbuf_8_X_026:17 0.400868407
18 clkbuf_8_X_026:18 1.10238812
19 clkbuf_8_X_026:19 0.801736814
20 clkbuf_8_X_026:20 0.801736814
21 clkbuf_8_X_026:21 0.801736814
22 clkbuf_8_X_026:22 0.801736814
23 clkbuf_8_X_026:23 0.801736814
24 clkbuf_8_X_026:24 0.801736814
25 clkbuf_8_X_026:25 0.400868407
26 clkbuf_8_X_026:26 1.10238812
27 clkbuf_8_X_026:27 0.801736814
28 clkbuf_8_X_026:28 0.801736814
29 clkbuf_8_X_026:29 0.801736814
30 clkbuf_8_X_026:30 0.801736814
31 clkbuf_8_X_026:31 0.801736814
32 clkbuf_8_X_026:32 0.801736814
33 clkbuf_8_X_026:33 0.400868407
34 clkbuf_8_X_026:34 1.10238812
35 clkbuf_8_X_026:35 0.801736814
36 clkbuf_8_X_026:36 0.801736814
37 clkbuf_8_X_026:37 0.801736814
38 clkbuf_8_X_026:38 0.801736814
39 clkbuf_8_X_026:39 0.801736814
40 clkbuf_8_X_026:40 0.801736814
41 clkbuf_8_X_026:41 0.400868407
42 clkbuf_8_X_026:42 1.10238812
43 clkbuf_8_X_026:43 0.801736814
44 clkbuf_8_X_026:44 0.801736814
45 clkbuf_8_X_026:45 0.801736814
46 clkbuf_8_X_026:46 0.801736814
47 clkbuf_8_X_026:47 0.801736814
48 clkbuf_8_X_026:48 0.801736814
49 clkbuf_8_X_026:49 0.400868407
50 clkbuf_8_X_026:50 1.10238812
51 clkbuf_8_X_026:51 0.801736814
52 clkbuf_8_X_026:52 0.801736814
53 clkbuf_8_X_026:53 0.801736814
54 clkbuf_8_X_026:54 0.801736814
55 clkbuf_8_X_026:55 0.801736814
56 clkbuf_8_X_026:56 0.801736814
57 clkbuf_8_X_026:57 0.400868407
58 clkbuf_8_X_026:58 1.10238812
59 clkbuf_8_X_026:59 0.801736814
60 clkbuf_8_X_026:60 0.801736814
61 clkbuf_8_X_026:61 0.801736814
62 clkbuf_8_X_026:62 0.801736814
63 clkbuf_8_X_026:63 0.801736814
64 clkbuf_8_X_026:64 0.801736814
65 clkbuf_8_X_026:65 0.400868407
66 clkbuf_8_X_026:66 1.10238812
67 clkbuf_8_X_026:67 0.801736814
68 clkbuf_8_X_026:68 0.801736814
69 clkbuf_8_X_026:69 0.801736814
70 clkbuf_8_X_026:70 0.801736814
71 clkbuf_8_X_026:71 0.801736814
72 clkbuf_8_X_026:72 0.801736814
73 clkbuf_8_X_026:73 0.400868407
74 clkbuf_8_X_026:74 1.10238812
75 clkbuf_8_X_026:75 0.801736814
76 clkbuf_8_X_026:76 0.801736814
77 clkbuf_8_X_026:77 0.801736814
78 clkbuf_8_X_026:78 0.801736814
79 clkbuf_8_X_026:79 0.801736814
80 clkbuf_8_X_026:80 0.801736814
81 clkbuf_8_X_026:81 0.400868407
82 clkbuf_8_X_026:82 1.10238812
83 clkbuf_8_X_026:83 0.801736814
84 clkbuf_8_X_026:84 0.801736814
85 clkbuf_8_X_026:85 0.801736814
86 clkbuf_8_X_026:86 0.801736814
87 clkbuf_8_X_026:87 0.801736814
88 clkbuf_8_X_026:88 0.801736814
89 clkbuf_8_X_026:89 0.400868407
90 clkbuf_8_X_026:90 1.10238812
91 clkbuf_8_X_026:91 0.801736814
92 clkbuf_8_X_026:92 0.801736814
93 clkbuf_8_X_026:93 0.801736814
94 clkbuf_8_X_026:94 0.801736814
95 clkbuf_8_X_026:95 0.801736814
96 clkbuf_8_X_026:96 0.801736814
97 clkbuf_8_X_026:97 0.400868407
98 clkbuf_8_X_026:98 1.10238812
99 clkbuf_8_X_026:99 0.801736814
100 clkbuf_8_X_026:100 0.801736814
101 clkbuf_8_X_026:101 0.801736814
102 clkbuf_8_X_026:102 0.801736814
103 clkbuf_8_X_026:103 0.801736814
104 clkbuf_8_X_026:104 0.801736814
105 clkbuf_8_X_026:105 0.400868407
106 clkbuf_8_X_026:106 1.10238812
107 clkbuf_8_X_026:107 0.801736814
108 clkbuf_8_X_026:108 0.801736814
109 clkbuf_8_X_026:109 0.801736814
110 clkbuf_8_X_026:110 0.801736814
111 clkbuf_8_X_026:111 0.801736814
112 clkbuf_8_X_026:112 0.801736814
113 clkbuf_8_X_026:113 0.400868407
114 clkbuf_8_X_026:114 1.10238812
115 clkbuf_8_X_026:115 0.801736814
116 clkbuf_8_X_026:116 0.801736814
117 clkbuf_8_X_026:117 0.801736814
118 clkbuf_8_X_026:118 0.801736814
119 clkbuf_8_X_026:119 0.801736814
120 clkbuf_8_X_026:120 0.801736814
121 clkbuf_8_X_026:121 0.400868407
122 clkbuf_8_X_026:122 1.10238812
123 clkbuf_8_X_026:123 0.801736814
124 clkbuf_8_X_026:124 0.801736814
125 clkbuf_8_X_026:125 0.801736814
126 clkbuf_8_X_026:126 0.801736814
127 clkbuf_8_X_026:127 0.801736814
128 clkbuf_8_X_026:128 0.801736814
129 clkbuf_8_X_026:129 0.400868407
130 clkbuf_8_X_026:130 1.10238812
131 clkbuf_8_X_026:131 0.801736814
132 clkbuf_8_X_026:132 0.801736814
133 clkbuf_8_X_026:133 0.801736814
134 clkbuf_8_X_026:134 0.801736814
135 clkbuf_8_X_026:135 0.801736814
136 clkbuf_8_X_026:136 0.801736814
137 clkbuf_8_X_026:137 0.400868407
138 clkbuf_8_X_026:138 1.10238812
139 clkbuf_8_X_026:139 0.801736814
140 clkbuf_8_X_026:140 0.801736814
141 clkbuf_8_X_026:141 0.801736814
142 clkbuf_8_X_026:142 0.801736814
143 clkbuf_8_X_026:143 0.801736814
144 clkbuf_8_X_026:144 0.801736814
145 clkbuf_8_X_026:145 0.400868407
146 clkbuf_8_X_026:146 1.10238812
147 clkbuf_8_X_026:147 0.801736814
148 clkbuf_8_X_026:148 0.801736814
149 clkbuf_8_X_026:149 0.801736814
150 clkbuf_8_X_026:150 0.801736814
151 clkbuf_8_X_026:151 0.801736814
152 clkbuf_8_X_026:152 0.801736814
153 clkbuf_8_X_026:153 0.400868407
154 clkbuf_8_X_026:154 1.10238812
155 clkbuf_8_X_026:155 0.801736814
156 clkbuf_8_X_026:156 0.801736814
157 clkbuf_8_X_026:157 0.801736814
158 clkbuf_8_X_026:158 0.801736814
159 clkbuf_8_X_026:159 0.801736814
160 clkbuf_8_X_026:160 0.801736814
161 clkbuf_8_X_026:161 0.400868407
162 clkbuf_8_X_026:162 1.10238812
163 clkbuf_8_X_026:163 0.801736814
164 clkbuf_8_X_026:164 0.801736814
165 clkbuf_8_X_026:165 0.801736814
166 clkbuf_8_X_026:166 0.801736814
167 clkbuf_8_X_026:167 0.801736814
168 clkbuf_8_X_026:168 0.801736814
169 clkbuf_8_X_026:169 0.400868407
170 clkbuf_8_X_026:170 1.10238812
171 clkbuf_8_X_026:171 0.801736814
172 clkbuf_8_X_026:172 0.801736814
173 clkbuf_8_X_026:173 0.801736814
174 clkbuf_8_X_026:174 0.801736814
175 clkbuf_8_X_026:175 0.801736814
176 clkbuf_8_X_026:176 0.801736814
177 clkbuf_8_X_026:177 0.400868407
178 clkbuf_8_X_026:178 1.10238812
179 clkbuf_8_X_026:179 0.801736814
180 clkbuf_8_X_026:180 0.801736814
181 clkbuf_8_X_026:181 0.801736814
182 clkbuf_8_X_026:182 0.801736814
183 clkbuf_8_X_026:183 0.801736814
184 clkbuf_8_X_026:184 0.801736814
185 clkbuf_8_X_026:185 0.400868407
186 clkbuf_8_X_026:186 1.10238812
187 clkbuf_8_X_026:187 0.801736814
188 clkbuf_8_X_026:188 0.801736814
189 clkbuf_8_X_026:189 0.801736814
190 clkbuf_8_X_026:190 0.801736814
191 clkbuf_8_X_026:191 0.801736814
192 clkbuf_8_X_026:192 0.801736814
193 clkbuf_8_X_026:193 0.400868407
194 clkbuf_8_X_026:194 1.10238812
195 clkbuf_8_X_026:195 0.801736814
196 clkbuf_8_X_026:196 0.801736814
197 clkbuf_8_X_026:197 0.801736814
198 clkbuf_8_X_026:198 0.801736814
199 clkbuf_8_X_026:199 0.801736814
200 clkbuf_8_X_026:200 0.801736814
201 clkbuf_8_X_026:201 0.400868407
202 clkbuf_8_X_026:202 1.10238812
203 clkbuf_8_X_026:203 0.801736814
204 clkbuf_8_X_026:204 0.801736814
205 clkbuf_8_X_026:205 0.801736814
206 clkbuf_8_X_026:206 0.801736814
207 clkbuf_8_X_026:207 0.801736814
208 clkbuf_8_X_026:208 0.801736814
209 clkbuf_8_X_026:209 0.400868407
210 clkbuf_8_X_026:210 1.10238812
211 clkbuf_8_X_026:211 0.801736814
212 clkbuf_8_X_026:212 0.801736814
213 clkbuf_8_X_026:213 0.801736814
214 clkbuf_8_X_026:214 0.801736814
215 clkbuf_8_X_026:215 0.801736814
216 clkbuf_8_X_026:216 0.801736814
217 clkbuf_8_X_026:217 0.400868407
218 clkbuf_8_X_026:218 1.10238812
219 clkbuf_8_X_026:219 0.801736814
220 clkbuf_8_X_026:220 0.801736814
221 clkbuf_8_X_026:221 0.801736814
222 clkbuf_8_X_026:222 0.801736814
223 clkbuf_8_X_026:223 0.801736814
224 clkbuf_8_X_026:224 0.801736814
225 clkbuf_8_X_026:225 0.400868407
226 clkbuf_8_X_026:226 1.10238812
227 clkbuf_8_X_026:227 0.801736814
228 clkbuf_8_X_026:228 0.801736814
229 clkbuf_8_X_026:229 0.801736814
230 clkbuf_8_X_026:230 0.801736814
231 clkbuf_8_X_026:231 0.801736814
232 clkbuf_8_X_026:232 0.801736814
233 clkbuf_8_X_026:233 0.400868407
234 clkbuf_8_X_026:234 1.10238812
235 clkbuf_8_X_026:235 0.801736814
236 clkbuf_8_X_026:236 0.801736814
237 clkbuf_8_X_026:237 0.801736814
238 clkbuf_8_X_026:238 0.801736814
239 clkbuf_8_X_026:239 0.801736814
240 clkbuf_8_X_026:240 0.801736814
241 clkbuf_8_X_026:241 0.400868407
242 clkbuf_8_X_026:242 1.10238812
243 clkbuf_8_X_026:243 0.801736814
244 clkbuf_8_X_026:244 0.801736814
245 clkbuf_8_X_026:245 0.801736814
246 clkbuf_8_X_026:246 0.801736814
247 clkbuf_8_X_026:247 0.801736814
248 clkbuf_8_X_026:248 0.801736814
249 clkbuf_8_X_026:249 0.400868407
250 clkbuf_8_X_026:250 0.751628264
251 clkbuf_8_X_026:251 0.801736814
252 clkbuf_8_X_026:252 0.801736814
253 clkbuf_8_X_026:253 0.801736814
254 clkbuf_8_X_026:254 0.801736814
255 clkbuf_8_X_026:255 0.801736814
256 clkbuf_8_X_026:256 0.801736814
257 clkbuf_8_X_026:257 0.400868407
*RES
1 u0:X clkbuf_8_X_026:1 0
2 clkbuf_8_X_026:1 clkbuf_8_X_026:2 602.409562
3 clkbuf_8_X_026:2 clkbuf_8_X_026:3 688.468071
4 clkbuf_8_X_026:3 clkbuf_8_X_026:4 688.468071
5 clkbuf_8_X_026:4 clkbuf_8_X_026:5 688.468071
6 clkbuf_8_X_026:5 clkbuf_8_X_026:6 688.468071
7 clkbuf_8_X_026:6 clkbuf_8_X_026:7 688.468071
8 clkbuf_8_X_026:7 clkbuf_8_X_026:8 688.468071
9 clkbuf_8_X_026:8 clkbuf_8_X_026:9 688.468071
10 clkbuf_8_X_026:9 u1:B 0
11 clkbuf_8_X_026:2 clkbuf_8_X_026:10 602.409562
12 clkbuf_8_X_026:10 clkbuf_8_X_026:11 688.468071
13 clkbuf_8_X_026:11 clkbuf_8_X_026:12 688.468071
14 clkbuf_8_X_026:12 clkbuf_8_X_026:13 688.468071
15 clkbuf_8_X_026:13 clkbuf_8_X_026:14 688.468071
16 clkbuf_8_X_026:14 clkbuf_8_X_026:15 688.468071
17 clkbuf_8_X_026:15 clkbuf_8_X_026:16 688.468071
18 clkbuf_8_X_026:16 clkbuf_8_X_026:17 688.468071
19 clkbuf_8_X_026:17 u2:B 0
20 clkbuf_8_X_026:10 clkbuf_8_X_026:18 602.409562
21 clkbuf_8_X_026:18 clkbuf_8_X_026:19 688.468071
22 clkbuf_8_X_026:19 clkbuf_8_X_026:20 688.468071
23 clkbuf_8_X_026:20 clkbuf_8_X_026:21 688.468071
24 clkbuf_8_X_026:21 clkbuf_8_X_026:22 688.468071
25 clkbuf_8_X_026:22 clkbuf_8_X_026:23 688.468071
26 clkbuf_8_X_026:23 clkbuf_8_X_026:24 688.468071
27 clkbuf_8_X_026:24 clkbuf_8_X_026:25 688.468071
28 clkbuf_8_X_026:25 u3:A 0
29 clkbuf_8_X_026:18 clkbuf_8_X_026:26 602.409562
30 clkbuf_8_X_026:26 clkbuf_8_X_026:27 688.468071
31 clkbuf_8_X_026:27 clkbuf_8_X_026:28 688.468071
32 clkbuf_8_X_026:28 clkbuf_8_X_026:29 688.468071
33 clkbuf_8_X_026:29 clkbuf_8_X_026:30 688.468071
34 clkbuf_8_X_026:30 clkbuf_8_X_026:31 688.468071
35 clkbuf_8_X_026:31 clkbuf_8_X_026:32 688.468071
36 clkbuf_8_X_026:32 clkbuf_8_X_026:33 688.468071
37 clkbuf_8_X_026:33 u4:B 0
38 clkbuf_8_X_026:26 clkbuf_8_X_026:34 602.409562
39 clkbuf_8_X_026:34 clkbuf_8_X_026:35 688.468071
40 clkbuf_8_X_026:35 clkbuf_8_X_026:36 688.468071
41 clkbuf_8_X_026:36 clkbuf_8_X_026:37 688.468071
42 clkbuf_8_X_026:37 clkbuf_8_X_026:38 688.468071
43 clkbuf_8_X_026:38 clkbuf_8_X_026:39 688.468071
44 clkbuf_8_X_026:39 clkbuf_8_X_026:40 688.468071
45 clkbuf_8_X_026:40 clkbuf_8_X_026:41 688.468071
46 clkbuf_8_X_026:41 u5:B 0
47 clkbuf_8_X_026:34 clkbuf_8_X_026:42 602.409562
48 clkbuf_8_X_026:42 clkbuf_8_X_026:43 688.468071
49 clkbuf_8_X_026:43 clkbuf_8_X_026:44 688.468071
50 clkbuf_8_X_026:44 clkbuf_8_X_026:45 688.468071
51 clkbuf_8_X_026:45 clkbuf_8_X_026:46 688.468071
52 clkbuf_8_X_026:46 clkbuf_8_X_026:47 688.468071
53 clkbuf_8_X_026:47 clkbuf_8_X_026:48 688.468071
54 clkbuf_8_X_026:48 clkbuf_8_X_026:49 688.468071
55 clkbuf_8_X_026:49 u6:A 0
56 clkbuf_8_X_026:42 clkbuf_8_X_026:50 602.409562
57 clkbuf_8_X_026:50 clkbuf_8_X_026:51 688.468071
58 clkbuf_8_X_026:51 clkbuf_8_X_026:52 688.468071
59 clkbuf_8_X_026:52 clkbuf_8_X_026:53 688.468071
60 clkbuf_8_X_026:53 clkbuf_8_X_026:54 688.468071
61 clkbuf_8_X_026:54 clkbuf_8_X_026:55 688.468071
62 clkbuf_8_X_026:55 clkbuf_8_X_026:56 688.468071
63 clkbuf_8_X_026:56 clkbuf_8_X_026:57 688.468071
64 clkbuf_8_X_026:57 u7:B 0
65 clkbuf_8_X_026:50 clkbuf_8_X_026:58 602.409562
66 clkbuf_8_X_026:58 clkbuf_8_X_026:59 688.468071
67 clkbuf_8_X_026:59 clkbuf_8_X_026:60 688.468071
68 clkbuf_8_X_026:60 clkbuf_8_X_026:61 688.468071
69 clkbuf_8_X_026:61 clkbuf_8_X_026:62 688.468071
70 clkbuf_8_X_026:62 clkbuf_8_X_026:63 688.468071
71 clkbuf_8_X_026:63 clkbuf_8_X_026:64 688.468071
72 clkbuf_8_X_026:64 clkbuf_8_X_026:65 688.468071
73 clkbuf_8_X_026:65 u8:B 0
74 clkbuf_8_X_026:58 clkbuf_8_X_026:66 602.409562
75 clkbuf_8_X_026:66 clkbuf_8_X_026:67 688.468071
76 clkbuf_8_X_026:67 clkbuf_8_X_026:68 688.468071
77 clkbuf_8_X_026:68 clkbuf_8_X_026:69 688.468071
78 clkbuf_8_X_026:69 clkbuf_8_X_026:70 688.468071
79 clkbuf_8_X_026:70 clkbuf_8_X_026:71 688.468071
80 clkbuf_8_X_026:71 clkbuf_8_X_026:72 688.468071
81 clkbuf_8_X_026:72 clkbuf_8_X_026:73 688.468071
82 clkbuf_8_X_026:73 u9:B 0
83 clkbuf_8_X_026:66 clkbuf_8_X_026:74 602.409562
84 clkbuf_8_X_026:74 clkbuf_8_X_026:75 688.468071
85 clkbuf_8_X_026:75 clkbuf_8_X_026:76 688.468071
86 clkbuf_8_X_026:76 clkbuf_8_X_026:77 688.468071
87 clkbuf_8_X_026:77 clkbuf_8_X_026:78 688.468071
88 clkbuf_8_X_026:78 clkbuf_8_X_026:79 688.468071
89 clkbuf_8_X_026:79 clkbuf_8_X_026:80 688.468071
90 clkbuf_8_X_026:80 clkbuf_8_X_026:81 688.468071
91 clkbuf_8_X_026:81 u10:A 0
92 clkbuf_8_X_026:74 clkbuf_8_X_026:82 602.409562
93 clkbuf_8_X_026:82 clkbuf_8_X_026:83 688.468071
94 clkbuf_8_X_026:83 clkbuf_8_X_026:84 688.468071
95 clkbuf_8_X_026:84 clkbuf_8_X_026:85 688.468071
96 clkbuf_8_X_026:85 clkbuf_8_X_026:86 688.468071
97 clkbuf_8_X_026:86 clkbuf_8_X_026:87 688.468071
98 clkbuf_8_X_026:87 clkbuf_8_X_026:88 688.468071
99 clkbuf_8_X_026:88 clkbuf_8_X_026:89 688.468071
100 clkbuf_8_X_026:89 u11:A 0
101 clkbuf_8_X_026:82 clkbuf_8_X_026:90 602.409562
102 clkbuf_8_X_026:90 clkbuf_8_X_026:91 688.468071
103 clkbuf_8_X_026:91 clkbuf_8_X_026:92 688.468071
104 clkbuf_8_X_026:92 clkbuf_8_X_026:93 688.468071
105 clkbuf_8_X_026:93 clkbuf_8_X_026:94 688.468071
106 clkbuf_8_X_026:94 clkbuf_8_X_026:95 688.468071
107 clkbuf_8_X_026:95 clkbuf_8_X_026:96 688.468071
108 clkbuf_8_X_026:96 clkbuf_8_X_026:97 688.468071
109 clkbuf_8_X_026:97 u12:B 0
110 clkbuf_8_X_026:90 clkbuf_8_X_026:98 602.409562
111 clkbuf_8_X_026:98 clkbuf_8_X_026:99 688.468071
112 clkbuf_8_X_026:99 clkbuf_8_X_026:100 688.468071
113 clkbuf_8_X_026:100 clkbuf_8_X_026:101 688.468071
114 clkbuf_8_X_026:101 clkbuf_8_X_026:102 688.468071
115 clkbuf_8_X_026:102 clkbuf_8_X_026:103 688.468071
116 clkbuf_8_X_026:103 clkbuf_8_X_026:104 688.468071
117 clkbuf_8_X_026:104 clkbuf_8_X_026:105 688.468071
118 clkbuf_8_X_026:105 u13:C 0
119 clkbuf_8_X_026:98 clkbuf_8_X_026:106 602.409562
120 clkbuf_8_X_026:106 clkbuf_8_X_026:107 688.468071
121 clkbuf_8_X_026:107 clkbuf_8_X_026:108 688.468071
122 clkbuf_8_X_026:108 clkbuf_8_X_026:109 688.468071
123 clkbuf_8_X_026:109 clkbuf_8_X_026:110 688.468071
124 clkbuf_8_X_026:110 clkbuf_8_X_026:111 688.468071
125 clkbuf_8_X_026:111 clkbuf_8_X_026:112 688.468071
126 clkbuf_8_X_026:112 clkbuf_8_X_026:113 688.468071
127 clkbuf_8_X_026:113 u14:B 0
128 clkbuf_8_X_026:106 clkbuf_8_X_026:114 602.409562
129 clkbuf_8_X_026:114 clkbuf_8_X_026:115 688.468071
130 clkbuf_8_X_026:115 clkbuf_8_X_026:116 688.468071
131 clkbuf_8_X_026:116 clkbuf_8_X_026:117 688.468071
132 clkbuf_8_X_026:117 clkbuf_8_X_026:118 688.468071
133 clkbuf_8_X_026:118 clkbuf_8_X_026:119 688.468071
134 clkbuf_8_X_026:119 clkbuf_8_X_026:120 688.468071
135 clkbuf_8_X_026:120 clkbuf_8_X_026:121 688.468071
136 clkbuf_8_X_026:121 u15:B 0
137 clkbuf_8_X_026:114 clkbuf_8_X_026:122 602.409562
138 clkbuf_8_X_026:122 clkbuf_8_X_026:123 688.468071
139 clkbuf_8_X_026:123 clkbuf_8_X_026:124 688.468071
140 clkbuf_8_X_026:124 clkbuf_8_X_026:125 688.468071
141 clkbuf_8_X_026:125 clkbuf_8_X_026:126 688.468071
142 clkbuf_8_X_026:126 clkbuf_8_X_026:127 688.468071
143 clkbuf_8_X_026:127 clkbuf_8_X_026:128 688.468071
144 clkbuf_8_X_026:128 clkbuf_8_X_026:129 688.468071
145 clkbuf_8_X_026:129 u16:A 0
146 clkbuf_8_X_026:122 clkbuf_8_X_026:130 602.409562
147 clkbuf_8_X_026:130 clkbuf_8_X_026:131 688.468071
148 clkbuf_8_X_026:131 clkbuf_8_X_026:132 688.468071
149 clkbuf_8_X_026:132 clkbuf_8_X_026:133 688.468071
150 clkbuf_8_X_026:133 clkbuf_8_X_026:134 688.468071
151 clkbuf_8_X_026:134 clkbuf_8_X_026:135 688.468071
152 clkbuf_8_X_026:135 clkbuf_8_X_026:136 688.468071
153 clkbuf_8_X_026:136 clkbuf_8_X_026:137 688.468071
154 clkbuf_8_X_026:137 u17:A 0
155 clkbuf_8_X_026:130 clkbuf_8_X_026:138 602.409562
156 clkbuf_8_X_026:138 clkbuf_8_X_026:139 688.468071
157 clkbuf_8_X_026:139 clkbuf_8_X_026:140 688.468071
158 clkbuf_8_X_026:140 clkbuf_8_X_026:141 688.468071
159 clkbuf_8_X_026:141 clkbuf_8_X_026:142 688.468071
160 clkbuf_8_X_026:142 clkbuf_8_X_026:143 688.468071
161 clkbuf_8_X_026:143 clkbuf_8_X_026:144 688.468071
162 clkbuf_8_X_026:144 clkbuf_8_X_026:145 688.468071
163 clkbuf_8_X_026:145 u18:A 0
164 clkbuf_8_X_026:138 clkbuf_8_X_026:146 602.409562
165 clkbuf_8_X_026:146 clkbuf_8_X_026:147 688.468071
166 clkbuf_8_X_026:147 clkbuf_8_X_026:148 688.468071
167 clkbuf_8_X_026:148 clkbuf_8_X_026:149 688.468071
168 clkbuf_8_X_026:149 clkbuf_8_X_026:150 688.468071
169 clkbuf_8_X_026:150 clkbuf_8_X_026:151 688.468071
170 clkbuf_8_X_026:151 clkbuf_8_X_026:152 688.468071
171 clkbuf_8_X_026:152 clkbuf_8_X_026:153 688.468071
172 clkbuf_8_X_026:153 u19:B 0
173 clkbuf_8_X_026:146 clkbuf_8_X_026:154 602.409562
174 clkbuf_8_X_026:154 clkbuf_8_X_026:155 688.468071
175 clkbuf_8_X_026:155 clkbuf_8_X_026:156 688.468071
176 clkbuf_8_X_026:156 clkbuf_8_X_026:157 688.468071
177 clkbuf_8_X_026:157 clkbuf_8_X_026:158 688.468071
178 clkbuf_8_X_026:158 clkbuf_8_X_026:159 688.468071
179 clkbuf_8_X_026:159 clkbuf_8_X_026:160 688.468071
180 clkbuf_8_X_026:160 clkbuf_8_X_026:161 688.468071
181 clkbuf_8_X_026:161 u20:A 0
182 clkbuf_8_X_026:154 clkbuf_8_X_026:162 602.409562
183 clkbuf_8_X_026:162 clkbuf_8_X_026:163 688.468071
184 clkbuf_8_X_026:163 clkbuf_8_X_026:164 688.468071
185 clkbuf_8_X_026:164 clkbuf_8_X_026:165 688.468071
186 clkbuf_8_X_026:165 clkbuf_8_X_026:166 688.468071
187 clkbuf_8_X_026:166 clkbuf_8_X_026:167 688.468071
188 clkbuf_8_X_026:167 clkbuf_8_X_026:168 688.468071
189 clkbuf_8_X_026:168 clkbuf_8_X_026:169 688.468071
190 clkbuf_8_X_026:169 u21:A 0
191 clkbuf_8_X_026:162 clkbuf_8_X_026:170 602.409562
192 clkbuf_8_X_026:170 clkbuf_8_X_026:171 688.468071
193 clkbuf_8_X_026:171 clkbuf_8_X_026:172 688.468071
194 clkbuf_8_X_026:172 clkbuf_8_X_026:173 688.468071
195 clkbuf_8_X_026:173 clkbuf_8_X_026:174 688.468071
196 clkbuf_8_X_026:174 clkbuf_8_X_026:175 688.468071
197 clkbuf_8_X_026:175 clkbuf_8_X_026:176 688.468071
198 clkbuf_8_X_026:176 clkbuf_8_X_026:177 688.468071
199 clkbuf_8_X_026:177 u22:B 0
200 clkbuf_8_X_026:170 clkbuf_8_X_026:178 602.409562
201 clkbuf_8_X_026:178 clkbuf_8_X_026:179 688.468071
202 clkbuf_8_X_026:179 clkbuf_8_X_026:180 688.468071
203 clkbuf_8_X_026:180 clkbuf_8_X_026:181 688.468071
204 clkbuf_8_X_026:181 clkbuf_8_X_026:182 688.468071
205 clkbuf_8_X_026:182 clkbuf_8_X_026:183 688.468071
206 clkbuf_8_X_026:183 clkbuf_8_X_026:184 688.468071
207 clkbuf_8_X_026:184 clkbuf_8_X_026:185 688.468071
208 clkbuf_8_X_026:185 u23:A 0
209 clkbuf_8_X_026:178 clkbuf_8_X_026:186 602.409562
210 clkbuf_8_X_026:186 clkbuf_8_X_026:187 688.468071
211 clkbuf_8_X_026:187 clkbuf_8_X_026:188 688.468071
212 clkbuf_8_X_026:188 clkbuf_8_X_026:189 688.468071
213 clkbuf_8_X_026:189 clkbuf_8_X_026:190 688.468071
214 clkbuf_8_X_026:190 clkbuf_8_X_026:191 688.468071
215 clkbuf_8_X_026:191 clkbuf_8_X_026:192 688.468071
216 clkbuf_8_X_026:192 clkbuf_8_X_026:193 688.468071
217 clkbuf_8_X_026:193 u24:A 0
218 clkbuf_8_X_026:186 clkbuf_8_X_026:194 602.409562
219 clkbuf_8_X_026:194 clkbuf_8_X_026:195 688.468071
220 clkbuf_8_X_026:195 clkbuf_8_X_026:196 688.468071
221 clkbuf_8_X_026:196 clkbuf_8_X_026:197 688.468071
222 clkbuf_8_X_026:197 clkbuf_8_X_026:198 688.468071
223 clkbuf_8_X_026:198 clkbuf_8_X_026:199 688.468071
224 clkbuf_8_X_026:199 clkbuf_8_X_026:200 688.468071
225 clkbuf_8_X_026:200 clkbuf_8_X_026:201 688.468071
226 clkbuf_8_X_026:201 u25:B 0
227 clkbuf_8_X_026:194 clkbuf_8_X_026:202 602.409562
228 clkbuf_8_X_026:202 clkbuf_8_X_026:203 688.468071
229 clkbuf_8_X_026:203 clkbuf_8_X_026:204 688.468071
230 clkbuf_8_X_026:204 clkbuf_8_X_026:205 688.468071
231 clkbuf_8_X_026:205 clkbuf_8_X_026:206 688.468071
232 clkbuf_8_X_026:206 clkbuf_8_X_026:207 688.468071
233 clkbuf_8_X_026:207 clkbuf_8_X_026:208 688.468071
234 clkbuf_8_X_026:208 clkbuf_8_X_026:209 688.468071
235 clkbuf_8_X_026:209 u26:B 0
236 clkbuf_8_X_026:202 clkbuf_8_X_026:210 602.409562
237 clkbuf_8_X_026:210 clkbuf_8_X_026:211 688.468071
238 clkbuf_8_X_026:211 clkbuf_8_X_026:212 688.468071
239 clkbuf_8_X_026:212 clkbuf_8_X_026:213 688.468071
240 clkbuf_8_X_026:213 clkbuf_8_X_026:214 688.468071
241 clkbuf_8_X_026:214 clkbuf_8_X_026:215 688.468071
242 clkbuf_8_X_026:215 clkbuf_8_X_026:216 688.468071
243 clkbuf_8_X_026:216 clkbuf_8_X_026:217 688.468071
244 clkbuf_8_X_026:217 u27:A 0
245 clkbuf_8_X_026:210 clkbuf_8_X_026:218 602.409562
246 clkbuf_8_X_026:218 clkbuf_8_X_026:219 688.468071
247 clkbuf_8_X_026:219 clkbuf_8_X_026:220 688.468071
248 clkbuf_8_X_026:220 clkbuf_8_X_026:221 688.468071
249 clkbuf_8_X_026:221 clkbuf_8_X_026:222 688.468071
250 clkbuf_8_X_026:222 clkbuf_8_X_026:223 688.468071
251 clkbuf_8_X_026:223 clkbuf_8_X_026:224 688.468071
252 clkbuf_8_X_026:224 clkbuf_8_X_026:225 688.468071
253 clkbuf_8_X_026:225 u28:B 0
254 clkbuf_8_X_026:218 clkbuf_8_X_026:226 602.409562
255 clkbuf_8_X_026:226 clkbuf_8_X_026:227 688.468071
256 clkbuf_8_X_026:227 clkbuf_8_X_026:228 688.468071
257 clkbuf_8_X_026:228 clkbuf_8_X_026:229 688.468071
258 clkbuf_8_X_026:229 clkbuf_8_X_026:230 688.468071
259 clkbuf_8_X_026:230 clkbuf_8_X_026:231 688.468071
260 clkbuf_8_X_026:231 clkbuf_8_X_026:232 688.468071
261 clkbuf_8_X_026:232 clkbuf_8_X_026:233 688.468071
262 clkbuf_8_X_026:233 u29:B 0
263 clkbuf_8_X_026:226 clkbuf_8_X_026:234 602.409562
264 clkbuf_8_X_026:234 clkbuf_8_X_026:235 688.468071
265 clkbuf_8_X_026:235 clkbuf_8_X_026:236 688.468071
266 clkbuf_8_X_026:236 clkbuf_8_X_026:237 688.468071
267 clkbuf_8_X_026:237 clkbuf_8_X_026:238 688.468071
268 clkbuf_8_X_026:238 clkbuf_8_X_026:239 688.468071
269 clkbuf_8_X_026:239 clkbuf_8_X_026:240 688.468071
270 clkbuf_8_X_026:240 clkbuf_8_X_026:241 688.468071
271 clkbuf_8_X_026:241 u30:A 0
272 clkbuf_8_X_026:234 clkbuf_8_X_026:242 602.409562
273 clkbuf_8_X_026:242 clkbuf_8_X_026:243 688.468071
274 clkbuf_8_X_026:243 clkbuf_8_X_026:244 688.468071
275 clkbuf_8_X_026:244 clkbuf_8_X_026:245 688.468071
276 clkbuf_8_X_026:245 clkbuf_8_X_026:246 688.468071
277 clkbuf_8_X_026:246 clkbuf_8_X_026:247 688.468071
278 clkbuf_8_X_026:247 clkbuf_8_X_026:248 688.468071
279 clkbuf_8_X_026:248 clkbuf_8_X_026:249 688.468071
280 clkbuf_8_X_026:249 u31:A 0
281 clkbuf_8_X_026:242 clkbuf_8_X_026:250 602.409562
282 clkbuf_8_X_026:250 clkbuf_8_X_026:251 688.468071
283 clkbuf_8_X_026:251 clkbuf_8_X_026:252 688.468071
284 clkbuf_8_X_026:252 clkbuf_8_X_026:253 688.468071
285 clkbuf_8_X_026:253 clkbuf_8_X_026:254 688.468071
286 clkbuf_8_X_026:254 clkbuf_8_X_026:255 688.468071
287 clkbuf_8_X_026:255 clkbuf_8_X_026:256 688.468071
288 clkbuf_8_X_026:256 clkbuf_8_X_026:257 688.468071
289 clkbuf_8_X_026:257 u32:B 0
*END
