// Written by abceff nets -seed 1
// Case net clkbuf_8_X_026: clkbuf_8 X driving a comb of fanout 35 in li1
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

*D_NET clkbuf_8_X_026 227.275045
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:C I *D sky130_fd_sc_hd__nand3_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:A I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__nand3_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__nand2_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__nand2_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*I u33:B I *D sky130_fd_sc_hd__nand2_1
*I u34:B I *D sky130_fd_sc_hd__nand2_1
*I u35:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_026:1 0.333003729
2 clkbuf_8_X_026:2 1.08226212
3 clkbuf_8_X_026:3 0.832509322
4 clkbuf_8_X_026:4 0.832509322
5 clkbuf_8_X_026:5 0.832509322
6 clkbuf_8_X_026:6 0.832509322
7 clkbuf_8_X_026:7 0.832509322
8 clkbuf_8_X_026:8 0.832509322
9 clkbuf_8_X_026:9 0.416254661
10 clkbuf_8_X_026:10 1.08226212
11 clkbuf_8_X_026:11 0.832509322
12 clkbuf_8_X_026:12 0.832509322
13 clkbuf_8_X_026:13 0.832509322
14 clkbuf_8_X_026:14 0.832509322
15 clkbuf_8_X_026:15 0.832509322
16 clkbuf_8_X_026:16 0.832509322
17 clkbuf_8_X_026:17 0.416254661
18 clkbuf_8_X_026:18 1.08226212
19 clkbuf_8_X_026:19 0.832509322
20 clkbuf_8_X_026:20 0.832509322
21 clkbuf_8_X_026:21 0.832509322
22 clkbuf_8_X_026:22 0.832509322
23 clkbuf_8_X_026:23 0.832509322
24 clkbuf_8_X_026:24 0.832509322
25 clkbuf_8_X_026:25 0.416254661
26 clkbuf_8_X_026:26 1.08226212
27 clkbuf_8_X_026:27 0.832509322
28 clkbuf_8_X_026:28 0.832509322
29 clkbuf_8_X_026:29 0.832509322
30 clkbuf_8_X_026:30 0.832509322
31 clkbuf_8_X_026:31 0.832509322
32 clkbuf_8_X_026:32 0.832509322
33 clkbuf_8_X_026:33 0.416254661
34 clkbuf_8_X_026:34 1.08226212
35 clkbuf_8_X_026:35 0.832509322
36 clkbuf_8_X_026:36 0.832509322
37 clkbuf_8_X_026:37 0.832509322
38 clkbuf_8_X_026:38 0.832509322
39 clkbuf_8_X_026:39 0.832509322
40 clkbuf_8_X_026:40 0.832509322
41 clkbuf_8_X_026:41 0.416254661
42 clkbuf_8_X_026:42 1.08226212
43 clkbuf_8_X_026:43 0.832509322
44 clkbuf_8_X_026:44 0.832509322
45 clkbuf_8_X_026:45 0.832509322
46 clkbuf_8_X_026:46 0.832509322
47 clkbuf_8_X_026:47 0.832509322
48 clkbuf_8_X_026:48 0.832509322
49 clkbuf_8_X_026:49 0.416254661
50 clkbuf_8_X_026:50 1.08226212
51 clkbuf_8_X_026:51 0.832509322
52 clkbuf_8_X_026:52 0.832509322
53 clkbuf_8_X_026:53 0.832509322
54 clkbuf_8_X_026:54 0.832509322
55 clkbuf_8_X_026:55 0.832509322
56 clkbuf_8_X_026:56 0.832509322
57 clkbuf_8_X_026:57 0.416254661
58 clkbuf_8_X_026:58 1.08226212
59 clkbuf_8_X_026:59 0.832509322
60 clkbuf_8_X_026:60 0.832509322
61 clkbuf_8_X_026:61 0.832509322
62 clkbuf_8_X_026:62 0.832509322
63 clkbuf_8_X_026:63 0.832509322
64 clkbuf_8_X_026:64 0.832509322
65 clkbuf_8_X_026:65 0.416254661
66 clkbuf_8_X_026:66 1.08226212
67 clkbuf_8_X_026:67 0.832509322
68 clkbuf_8_X_026:68 0.832509322
69 clkbuf_8_X_026:69 0.832509322
70 clkbuf_8_X_026:70 0.832509322
71 clkbuf_8_X_026:71 0.832509322
72 clkbuf_8_X_026:72 0.832509322
73 clkbuf_8_X_026:73 0.416254661
74 clkbuf_8_X_026:74 1.08226212
75 clkbuf_8_X_026:75 0.832509322
76 clkbuf_8_X_026:76 0.832509322
77 clkbuf_8_X_026:77 0.832509322
78 clkbuf_8_X_026:78 0.832509322
79 clkbuf_8_X_026:79 0.832509322
80 clkbuf_8_X_026:80 0.832509322
81 clkbuf_8_X_026:81 0.416254661
82 clkbuf_8_X_026:82 1.08226212
83 clkbuf_8_X_026:83 0.832509322
84 clkbuf_8_X_026:84 0.832509322
85 clkbuf_8_X_026:85 0.832509322
86 clkbuf_8_X_026:86 0.832509322
87 clkbuf_8_X_026:87 0.832509322
88 clkbuf_8_X_026:88 0.832509322
89 clkbuf_8_X_026:89 0.416254661
90 clkbuf_8_X_026:90 1.08226212
91 clkbuf_8_X_026:91 0.832509322
92 clkbuf_8_X_026:92 0.832509322
93 clkbuf_8_X_026:93 0.832509322
94 clkbuf_8_X_026:94 0.832509322
95 clkbuf_8_X_026:95 0.832509322
96 clkbuf_8_X_026:96 0.832509322
97 clkbuf_8_X_026:97 0.416254661
98 clkbuf_8_X_026:98 1.08226212
99 clkbuf_8_X_026:99 0.832509322
100 clkbuf_8_X_026:100 0.832509322
101 clkbuf_8_X_026:101 0.832509322
102 clkbuf_8_X_026:102 0.832509322
103 clkbuf_8_X_026:103 0.832509322
104 clkbuf_8_X_026:104 0.832509322
105 clkbuf_8_X_026:105 0.416254661
106 clkbuf_8_X_026:106 1.08226212
107 clkbuf_8_X_026:107 0.832509322
108 clkbuf_8_X_026:108 0.832509322
109 clkbuf_8_X_026:109 0.832509322
110 clkbuf_8_X_026:110 0.832509322
111 clkbuf_8_X_026:111 0.832509322
112 clkbuf_8_X_026:112 0.832509322
113 clkbuf_8_X_026:113 0.416254661
114 clkbuf_8_X_026:114 1.08226212
115 clkbuf_8_X_026:115 0.832509322
116 clkbuf_8_X_026:116 0.832509322
117 clkbuf_8_X_026:117 0.832509322
118 clkbuf_8_X_026:118 0.832509322
119 clkbuf_8_X_026:119 0.832509322
120 clkbuf_8_X_026:120 0.832509322
121 clkbuf_8_X_026:121 0.416254661
122 clkbuf_8_X_026:122 1.08226212
123 clkbuf_8_X_026:123 0.832509322
124 clkbuf_8_X_026:124 0.832509322
125 clkbuf_8_X_026:125 0.832509322
126 clkbuf_8_X_026:126 0.832509322
127 clkbuf_8_X_026:127 0.832509322
128 clkbuf_8_X_026:128 0.832509322
129 clkbuf_8_X_026:129 0.416254661
130 clkbuf_8_X_026:130 1.08226212
131 clkbuf_8_X_026:131 0.832509322
132 clkbuf_8_X_026:132 0.832509322
133 clkbuf_8_X_026:133 0.832509322
134 clkbuf_8_X_026:134 0.832509322
135 clkbuf_8_X_026:135 0.832509322
136 clkbuf_8_X_026:136 0.832509322
137 clkbuf_8_X_026:137 0.416254661
138 clkbuf_8_X_026:138 1.08226212
139 clkbuf_8_X_026:139 0.832509322
140 clkbuf_8_X_026:140 0.832509322
141 clkbuf_8_X_026:141 0.832509322
142 clkbuf_8_X_026:142 0.832509322
143 clkbuf_8_X_026:143 0.832509322
144 clkbuf_8_X_026:144 0.832509322
145 clkbuf_8_X_026:145 0.416254661
146 clkbuf_8_X_026:146 1.08226212
147 clkbuf_8_X_026:147 0.832509322
148 clkbuf_8_X_026:148 0.832509322
149 clkbuf_8_X_026:149 0.832509322
150 clkbuf_8_X_026:150 0.832509322
151 clkbuf_8_X_026:151 0.832509322
152 clkbuf_8_X_026:152 0.832509322
153 clkbuf_8_X_026:153 0.416254661
154 clkbuf_8_X_026:154 1.08226212
155 clkbuf_8_X_026:155 0.832509322
156 clkbuf_8_X_026:156 0.832509322
157 clkbuf_8_X_026:157 0.832509322
158 clkbuf_8_X_026:158 0.832509322
159 clkbuf_8_X_026:159 0.832509322
160 clkbuf_8_X_026:160 0.832509322
161 clkbuf_8_X_026:161 0.416254661
162 clkbuf_8_X_026:162 1.08226212
163 clkbuf_8_X_026:163 0.832509322
164 clkbuf_8_X_026:164 0.832509322
165 clkbuf_8_X_026:165 0.832509322
166 clkbuf_8_X_026:166 0.832509322
167 clkbuf_8_X_026:167 0.832509322
168 clkbuf_8_X_026:168 0.832509322
169 clkbuf_8_X_026:169 0.416254661
170 clkbuf_8_X_026:170 1.08226212
171 clkbuf_8_X_026:171 0.832509322
172 clkbuf_8_X_026:172 0.832509322
173 clkbuf_8_X_026:173 0.832509322
174 clkbuf_8_X_026:174 0.832509322
175 clkbuf_8_X_026:175 0.832509322
176 clkbuf_8_X_026:176 0.832509322
177 clkbuf_8_X_026:177 0.416254661
178 clkbuf_8_X_026:178 1.08226212
179 clkbuf_8_X_026:179 0.832509322
180 clkbuf_8_X_026:180 0.832509322
181 clkbuf_8_X_026:181 0.832509322
182 clkbuf_8_X_026:182 0.832509322
183 clkbuf_8_X_026:183 0.832509322
184 clkbuf_8_X_026:184 0.832509322
185 clkbuf_8_X_026:185 0.416254661
186 clkbuf_8_X_026:186 1.08226212
187 clkbuf_8_X_026:187 0.832509322
188 clkbuf_8_X_026:188 0.832509322
189 clkbuf_8_X_026:189 0.832509322
190 clkbuf_8_X_026:190 0.832509322
191 clkbuf_8_X_026:191 0.832509322
192 clkbuf_8_X_026:192 0.832509322
193 clkbuf_8_X_026:193 0.416254661
194 clkbuf_8_X_026:194 1.08226212
195 clkbuf_8_X_026:195 0.832509322
196 clkbuf_8_X_026:196 0.832509322
197 clkbuf_8_X_026:197 0.832509322
198 clkbuf_8_X_026:198 0.832509322
199 clkbuf_8_X_026:199 0.832509322
200 clkbuf_8_X_026:200 0.832509322
201 clkbuf_8_X_026:201 0.416254661
202 clkbuf_8_X_026:202 1.08226212
203 clkbuf_8_X_026:203 0.832509322
204 clkbuf_8_X_026:204 0.832509322
205 clkbuf_8_X_026:205 0.832509322
206 clkbuf_8_X_026:206 0.832509322
207 clkbuf_8_X_026:207 0.832509322
208 clkbuf_8_X_026:208 0.832509322
209 clkbuf_8_X_026:209 0.416254661
210 clkbuf_8_X_026:210 1.08226212
211 clkbuf_8_X_026:211 0.832509322
212 clkbuf_8_X_026:212 0.832509322
213 clkbuf_8_X_026:213 0.832509322
214 clkbuf_8_X_026:214 0.832509322
215 clkbuf_8_X_026:215 0.832509322
216 clkbuf_8_X_026:216 0.832509322
217 clkbuf_8_X_026:217 0.416254661
218 clkbuf_8_X_026:218 1.08226212
219 clkbuf_8_X_026:219 0.832509322
220 clkbuf_8_X_026:220 0.832509322
221 clkbuf_8_X_026:221 0.832509322
222 clkbuf_8_X_026:222 0.832509322
223 clkbuf_8_X_026:223 0.832509322
224 clkbuf_8_X_026:224 0.832509322
225 clkbuf_8_X_026:225 0.416254661
226 clkbuf_8_X_026:226 1.08226212
227 clkbuf_8_X_026:227 0.832509322
228 clkbuf_8_X_026:228 0.832509322
229 clkbuf_8_X_026:229 0.832509322
230 clkbuf_8_X_026:230 0.832509322
231 clkbuf_8_X_026:231 0.832509322
232 clkbuf_8_X_026:232 0.832509322
233 clkbuf_8_X_026:233 0.416254661
234 clkbuf_8_X_026:234 1.08226212
235 clkbuf_8_X_026:235 0.832509322
236 clkbuf_8_X_026:236 0.832509322
237 clkbuf_8_X_026:237 0.832509322
238 clkbuf_8_X_026:238 0.832509322
239 clkbuf_8_X_026:239 0.832509322
240 clkbuf_8_X_026:240 0.832509322
241 clkbuf_8_X_026:241 0.416254661
242 clkbuf_8_X_026:242 1.08226212
243 clkbuf_8_X_026:243 0.832509322
244 clkbuf_8_X_026:244 0.832509322
245 clkbuf_8_X_026:245 0.832509322
246 clkbuf_8_X_026:246 0.832509322
247 clkbuf_8_X_026:247 0.832509322
248 clkbuf_8_X_026:248 0.832509322
249 clkbuf_8_X_026:249 0.416254661
250 clkbuf_8_X_026:250 1.08226212
251 clkbuf_8_X_026:251 0.832509322
252 clkbuf_8_X_026:252 0.832509322
253 clkbuf_8_X_026:253 0.832509322
254 clkbuf_8_X_026:254 0.832509322
255 clkbuf_8_X_026:255 0.832509322
256 clkbuf_8_X_026:256 0.832509322
257 clkbuf_8_X_026:257 0.416254661
258 clkbuf_8_X_026:258 1.08226212
259 clkbuf_8_X_026:259 0.832509322
260 clkbuf_8_X_026:260 0.832509322
261 clkbuf_8_X_026:261 0.832509322
262 clkbuf_8_X_026:262 0.832509322
263 clkbuf_8_X_026:263 0.832509322
264 clkbuf_8_X_026:264 0.832509322
265 clkbuf_8_X_026:265 0.416254661
266 clkbuf_8_X_026:266 1.08226212
267 clkbuf_8_X_026:267 0.832509322
268 clkbuf_8_X_026:268 0.832509322
269 clkbuf_8_X_026:269 0.832509322
270 clkbuf_8_X_026:270 0.832509322
271 clkbuf_8_X_026:271 0.832509322
272 clkbuf_8_X_026:272 0.832509322
273 clkbuf_8_X_026:273 0.416254661
274 clkbuf_8_X_026:274 0.749258389
275 clkbuf_8_X_026:275 0.832509322
276 clkbuf_8_X_026:276 0.832509322
277 clkbuf_8_X_026:277 0.832509322
278 clkbuf_8_X_026:278 0.832509322
279 clkbuf_8_X_026:279 0.832509322
280 clkbuf_8_X_026:280 0.832509322
281 clkbuf_8_X_026:281 0.416254661
*RES
1 u0:X clkbuf_8_X_026:1 0
2 clkbuf_8_X_026:1 clkbuf_8_X_026:2 571.91445
3 clkbuf_8_X_026:2 clkbuf_8_X_026:3 714.893063
4 clkbuf_8_X_026:3 clkbuf_8_X_026:4 714.893063
5 clkbuf_8_X_026:4 clkbuf_8_X_026:5 714.893063
6 clkbuf_8_X_026:5 clkbuf_8_X_026:6 714.893063
7 clkbuf_8_X_026:6 clkbuf_8_X_026:7 714.893063
8 clkbuf_8_X_026:7 clkbuf_8_X_026:8 714.893063
9 clkbuf_8_X_026:8 clkbuf_8_X_026:9 714.893063
10 clkbuf_8_X_026:9 u1:B 0
11 clkbuf_8_X_026:2 clkbuf_8_X_026:10 571.91445
12 clkbuf_8_X_026:10 clkbuf_8_X_026:11 714.893063
13 clkbuf_8_X_026:11 clkbuf_8_X_026:12 714.893063
14 clkbuf_8_X_026:12 clkbuf_8_X_026:13 714.893063
15 clkbuf_8_X_026:13 clkbuf_8_X_026:14 714.893063
16 clkbuf_8_X_026:14 clkbuf_8_X_026:15 714.893063
17 clkbuf_8_X_026:15 clkbuf_8_X_026:16 714.893063
18 clkbuf_8_X_026:16 clkbuf_8_X_026:17 714.893063
19 clkbuf_8_X_026:17 u2:B 0
20 clkbuf_8_X_026:10 clkbuf_8_X_026:18 571.91445
21 clkbuf_8_X_026:18 clkbuf_8_X_026:19 714.893063
22 clkbuf_8_X_026:19 clkbuf_8_X_026:20 714.893063
23 clkbuf_8_X_026:20 clkbuf_8_X_026:21 714.893063
24 clkbuf_8_X_026:21 clkbuf_8_X_026:22 714.893063
25 clkbuf_8_X_026:22 clkbuf_8_X_026:23 714.893063
26 clkbuf_8_X_026:23 clkbuf_8_X_026:24 714.893063
27 clkbuf_8_X_026:24 clkbuf_8_X_026:25 714.893063
28 clkbuf_8_X_026:25 u3:B 0
29 clkbuf_8_X_026:18 clkbuf_8_X_026:26 571.91445
30 clkbuf_8_X_026:26 clkbuf_8_X_026:27 714.893063
31 clkbuf_8_X_026:27 clkbuf_8_X_026:28 714.893063
32 clkbuf_8_X_026:28 clkbuf_8_X_026:29 714.893063
33 clkbuf_8_X_026:29 clkbuf_8_X_026:30 714.893063
34 clkbuf_8_X_026:30 clkbuf_8_X_026:31 714.893063
35 clkbuf_8_X_026:31 clkbuf_8_X_026:32 714.893063
36 clkbuf_8_X_026:32 clkbuf_8_X_026:33 714.893063
37 clkbuf_8_X_026:33 u4:B 0
38 clkbuf_8_X_026:26 clkbuf_8_X_026:34 571.91445
39 clkbuf_8_X_026:34 clkbuf_8_X_026:35 714.893063
40 clkbuf_8_X_026:35 clkbuf_8_X_026:36 714.893063
41 clkbuf_8_X_026:36 clkbuf_8_X_026:37 714.893063
42 clkbuf_8_X_026:37 clkbuf_8_X_026:38 714.893063
43 clkbuf_8_X_026:38 clkbuf_8_X_026:39 714.893063
44 clkbuf_8_X_026:39 clkbuf_8_X_026:40 714.893063
45 clkbuf_8_X_026:40 clkbuf_8_X_026:41 714.893063
46 clkbuf_8_X_026:41 u5:A 0
47 clkbuf_8_X_026:34 clkbuf_8_X_026:42 571.91445
48 clkbuf_8_X_026:42 clkbuf_8_X_026:43 714.893063
49 clkbuf_8_X_026:43 clkbuf_8_X_026:44 714.893063
50 clkbuf_8_X_026:44 clkbuf_8_X_026:45 714.893063
51 clkbuf_8_X_026:45 clkbuf_8_X_026:46 714.893063
52 clkbuf_8_X_026:46 clkbuf_8_X_026:47 714.893063
53 clkbuf_8_X_026:47 clkbuf_8_X_026:48 714.893063
54 clkbuf_8_X_026:48 clkbuf_8_X_026:49 714.893063
55 clkbuf_8_X_026:49 u6:C 0
56 clkbuf_8_X_026:42 clkbuf_8_X_026:50 571.91445
57 clkbuf_8_X_026:50 clkbuf_8_X_026:51 714.893063
58 clkbuf_8_X_026:51 clkbuf_8_X_026:52 714.893063
59 clkbuf_8_X_026:52 clkbuf_8_X_026:53 714.893063
60 clkbuf_8_X_026:53 clkbuf_8_X_026:54 714.893063
61 clkbuf_8_X_026:54 clkbuf_8_X_026:55 714.893063
62 clkbuf_8_X_026:55 clkbuf_8_X_026:56 714.893063
63 clkbuf_8_X_026:56 clkbuf_8_X_026:57 714.893063
64 clkbuf_8_X_026:57 u7:A 0
65 clkbuf_8_X_026:50 clkbuf_8_X_026:58 571.91445
66 clkbuf_8_X_026:58 clkbuf_8_X_026:59 714.893063
67 clkbuf_8_X_026:59 clkbuf_8_X_026:60 714.893063
68 clkbuf_8_X_026:60 clkbuf_8_X_026:61 714.893063
69 clkbuf_8_X_026:61 clkbuf_8_X_026:62 714.893063
70 clkbuf_8_X_026:62 clkbuf_8_X_026:63 714.893063
71 clkbuf_8_X_026:63 clkbuf_8_X_026:64 714.893063
72 clkbuf_8_X_026:64 clkbuf_8_X_026:65 714.893063
73 clkbuf_8_X_026:65 u8:B 0
74 clkbuf_8_X_026:58 clkbuf_8_X_026:66 571.91445
75 clkbuf_8_X_026:66 clkbuf_8_X_026:67 714.893063
76 clkbuf_8_X_026:67 clkbuf_8_X_026:68 714.893063
77 clkbuf_8_X_026:68 clkbuf_8_X_026:69 714.893063
78 clkbuf_8_X_026:69 clkbuf_8_X_026:70 714.893063
79 clkbuf_8_X_026:70 clkbuf_8_X_026:71 714.893063
80 clkbuf_8_X_026:71 clkbuf_8_X_026:72 714.893063
81 clkbuf_8_X_026:72 clkbuf_8_X_026:73 714.893063
82 clkbuf_8_X_026:73 u9:A 0
83 clkbuf_8_X_026:66 clkbuf_8_X_026:74 571.91445
84 clkbuf_8_X_026:74 clkbuf_8_X_026:75 714.893063
85 clkbuf_8_X_026:75 clkbuf_8_X_026:76 714.893063
86 clkbuf_8_X_026:76 clkbuf_8_X_026:77 714.893063
87 clkbuf_8_X_026:77 clkbuf_8_X_026:78 714.893063
88 clkbuf_8_X_026:78 clkbuf_8_X_026:79 714.893063
89 clkbuf_8_X_026:79 clkbuf_8_X_026:80 714.893063
90 clkbuf_8_X_026:80 clkbuf_8_X_026:81 714.893063
91 clkbuf_8_X_026:81 u10:B 0
92 clkbuf_8_X_026:74 clkbuf_8_X_026:82 571.91445
93 clkbuf_8_X_026:82 clkbuf_8_X_026:83 714.893063
94 clkbuf_8_X_026:83 clkbuf_8_X_026:84 714.893063
95 clkbuf_8_X_026:84 clkbuf_8_X_026:85 714.893063
96 clkbuf_8_X_026:85 clkbuf_8_X_026:86 714.893063
97 clkbuf_8_X_026:86 clkbuf_8_X_026:87 714.893063
98 clkbuf_8_X_026:87 clkbuf_8_X_026:88 714.893063
99 clkbuf_8_X_026:88 clkbuf_8_X_026:89 714.893063
100 clkbuf_8_X_026:89 u11:A 0
101 clkbuf_8_X_026:82 clkbuf_8_X_026:90 571.91445
102 clkbuf_8_X_026:90 clkbuf_8_X_026:91 714.893063
103 clkbuf_8_X_026:91 clkbuf_8_X_026:92 714.893063
104 clkbuf_8_X_026:92 clkbuf_8_X_026:93 714.893063
105 clkbuf_8_X_026:93 clkbuf_8_X_026:94 714.893063
106 clkbuf_8_X_026:94 clkbuf_8_X_026:95 714.893063
107 clkbuf_8_X_026:95 clkbuf_8_X_026:96 714.893063
108 clkbuf_8_X_026:96 clkbuf_8_X_026:97 714.893063
109 clkbuf_8_X_026:97 u12:B 0
110 clkbuf_8_X_026:90 clkbuf_8_X_026:98 571.91445
111 clkbuf_8_X_026:98 clkbuf_8_X_026:99 714.893063
112 clkbuf_8_X_026:99 clkbuf_8_X_026:100 714.893063
113 clkbuf_8_X_026:100 clkbuf_8_X_026:101 714.893063
114 clkbuf_8_X_026:101 clkbuf_8_X_026:102 714.893063
115 clkbuf_8_X_026:102 clkbuf_8_X_026:103 714.893063
116 clkbuf_8_X_026:103 clkbuf_8_X_026:104 714.893063
117 clkbuf_8_X_026:104 clkbuf_8_X_026:105 714.893063
118 clkbuf_8_X_026:105 u13:B 0
119 clkbuf_8_X_026:98 clkbuf_8_X_026:106 571.91445
120 clkbuf_8_X_026:106 clkbuf_8_X_026:107 714.893063
121 clkbuf_8_X_026:107 clkbuf_8_X_026:108 714.893063
122 clkbuf_8_X_026:108 clkbuf_8_X_026:109 714.893063
123 clkbuf_8_X_026:109 clkbuf_8_X_026:110 714.893063
124 clkbuf_8_X_026:110 clkbuf_8_X_026:111 714.893063
125 clkbuf_8_X_026:111 clkbuf_8_X_026:112 714.893063
126 clkbuf_8_X_026:112 clkbuf_8_X_026:113 714.893063
127 clkbuf_8_X_026:113 u14:A 0
128 clkbuf_8_X_026:106 clkbuf_8_X_026:114 571.91445
129 clkbuf_8_X_026:114 clkbuf_8_X_026:115 714.893063
130 clkbuf_8_X_026:115 clkbuf_8_X_026:116 714.893063
131 clkbuf_8_X_026:116 clkbuf_8_X_026:117 714.893063
132 clkbuf_8_X_026:117 clkbuf_8_X_026:118 714.893063
133 clkbuf_8_X_026:118 clkbuf_8_X_026:119 714.893063
134 clkbuf_8_X_026:119 clkbuf_8_X_026:120 714.893063
135 clkbuf_8_X_026:120 clkbuf_8_X_026:121 714.893063
136 clkbuf_8_X_026:121 u15:A 0
137 clkbuf_8_X_026:114 clkbuf_8_X_026:122 571.91445
138 clkbuf_8_X_026:122 clkbuf_8_X_026:123 714.893063
139 clkbuf_8_X_026:123 clkbuf_8_X_026:124 714.893063
140 clkbuf_8_X_026:124 clkbuf_8_X_026:125 714.893063
141 clkbuf_8_X_026:125 clkbuf_8_X_026:126 714.893063
142 clkbuf_8_X_026:126 clkbuf_8_X_026:127 714.893063
143 clkbuf_8_X_026:127 clkbuf_8_X_026:128 714.893063
144 clkbuf_8_X_026:128 clkbuf_8_X_026:129 714.893063
145 clkbuf_8_X_026:129 u16:B 0
146 clkbuf_8_X_026:122 clkbuf_8_X_026:130 571.91445
147 clkbuf_8_X_026:130 clkbuf_8_X_026:131 714.893063
148 clkbuf_8_X_026:131 clkbuf_8_X_026:132 714.893063
149 clkbuf_8_X_026:132 clkbuf_8_X_026:133 714.893063
150 clkbuf_8_X_026:133 clkbuf_8_X_026:134 714.893063
151 clkbuf_8_X_026:134 clkbuf_8_X_026:135 714.893063
152 clkbuf_8_X_026:135 clkbuf_8_X_026:136 714.893063
153 clkbuf_8_X_026:136 clkbuf_8_X_026:137 714.893063
154 clkbuf_8_X_026:137 u17:A 0
155 clkbuf_8_X_026:130 clkbuf_8_X_026:138 571.91445
156 clkbuf_8_X_026:138 clkbuf_8_X_026:139 714.893063
157 clkbuf_8_X_026:139 clkbuf_8_X_026:140 714.893063
158 clkbuf_8_X_026:140 clkbuf_8_X_026:141 714.893063
159 clkbuf_8_X_026:141 clkbuf_8_X_026:142 714.893063
160 clkbuf_8_X_026:142 clkbuf_8_X_026:143 714.893063
161 clkbuf_8_X_026:143 clkbuf_8_X_026:144 714.893063
162 clkbuf_8_X_026:144 clkbuf_8_X_026:145 714.893063
163 clkbuf_8_X_026:145 u18:B 0
164 clkbuf_8_X_026:138 clkbuf_8_X_026:146 571.91445
165 clkbuf_8_X_026:146 clkbuf_8_X_026:147 714.893063
166 clkbuf_8_X_026:147 clkbuf_8_X_026:148 714.893063
167 clkbuf_8_X_026:148 clkbuf_8_X_026:149 714.893063
168 clkbuf_8_X_026:149 clkbuf_8_X_026:150 714.893063
169 clkbuf_8_X_026:150 clkbuf_8_X_026:151 714.893063
170 clkbuf_8_X_026:151 clkbuf_8_X_026:152 714.893063
171 clkbuf_8_X_026:152 clkbuf_8_X_026:153 714.893063
172 clkbuf_8_X_026:153 u19:B 0
173 clkbuf_8_X_026:146 clkbuf_8_X_026:154 571.91445
174 clkbuf_8_X_026:154 clkbuf_8_X_026:155 714.893063
175 clkbuf_8_X_026:155 clkbuf_8_X_026:156 714.893063
176 clkbuf_8_X_026:156 clkbuf_8_X_026:157 714.893063
177 clkbuf_8_X_026:157 clkbuf_8_X_026:158 714.893063
178 clkbuf_8_X_026:158 clkbuf_8_X_026:159 714.893063
179 clkbuf_8_X_026:159 clkbuf_8_X_026:160 714.893063
180 clkbuf_8_X_026:160 clkbuf_8_X_026:161 714.893063
181 clkbuf_8_X_026:161 u20:A 0
182 clkbuf_8_X_026:154 clkbuf_8_X_026:162 571.91445
183 clkbuf_8_X_026:162 clkbuf_8_X_026:163 714.893063
184 clkbuf_8_X_026:163 clkbuf_8_X_026:164 714.893063
185 clkbuf_8_X_026:164 clkbuf_8_X_026:165 714.893063
186 clkbuf_8_X_026:165 clkbuf_8_X_026:166 714.893063
187 clkbuf_8_X_026:166 clkbuf_8_X_026:167 714.893063
188 clkbuf_8_X_026:167 clkbuf_8_X_026:168 714.893063
189 clkbuf_8_X_026:168 clkbuf_8_X_026:169 714.893063
190 clkbuf_8_X_026:169 u21:A 0
191 clkbuf_8_X_026:162 clkbuf_8_X_026:170 571.91445
192 clkbuf_8_X_026:170 clkbuf_8_X_026:171 714.893063
193 clkbuf_8_X_026:171 clkbuf_8_X_026:172 714.893063
194 clkbuf_8_X_026:172 clkbuf_8_X_026:173 714.893063
195 clkbuf_8_X_026:173 clkbuf_8_X_026:174 714.893063
196 clkbuf_8_X_026:174 clkbuf_8_X_026:175 714.893063
197 clkbuf_8_X_026:175 clkbuf_8_X_026:176 714.893063
198 clkbuf_8_X_026:176 clkbuf_8_X_026:177 714.893063
199 clkbuf_8_X_026:177 u22:B 0
200 clkbuf_8_X_026:170 clkbuf_8_X_026:178 571.91445
201 clkbuf_8_X_026:178 clkbuf_8_X_026:179 714.893063
202 clkbuf_8_X_026:179 clkbuf_8_X_026:180 714.893063
203 clkbuf_8_X_026:180 clkbuf_8_X_026:181 714.893063
204 clkbuf_8_X_026:181 clkbuf_8_X_026:182 714.893063
205 clkbuf_8_X_026:182 clkbuf_8_X_026:183 714.893063
206 clkbuf_8_X_026:183 clkbuf_8_X_026:184 714.893063
207 clkbuf_8_X_026:184 clkbuf_8_X_026:185 714.893063
208 clkbuf_8_X_026:185 u23:A 0
209 clkbuf_8_X_026:178 clkbuf_8_X_026:186 571.91445
210 clkbuf_8_X_026:186 clkbuf_8_X_026:187 714.893063
211 clkbuf_8_X_026:187 clkbuf_8_X_026:188 714.893063
212 clkbuf_8_X_026:188 clkbuf_8_X_026:189 714.893063
213 clkbuf_8_X_026:189 clkbuf_8_X_026:190 714.893063
214 clkbuf_8_X_026:190 clkbuf_8_X_026:191 714.893063
215 clkbuf_8_X_026:191 clkbuf_8_X_026:192 714.893063
216 clkbuf_8_X_026:192 clkbuf_8_X_026:193 714.893063
217 clkbuf_8_X_026:193 u24:B 0
218 clkbuf_8_X_026:186 clkbuf_8_X_026:194 571.91445
219 clkbuf_8_X_026:194 clkbuf_8_X_026:195 714.893063
220 clkbuf_8_X_026:195 clkbuf_8_X_026:196 714.893063
221 clkbuf_8_X_026:196 clkbuf_8_X_026:197 714.893063
222 clkbuf_8_X_026:197 clkbuf_8_X_026:198 714.893063
223 clkbuf_8_X_026:198 clkbuf_8_X_026:199 714.893063
224 clkbuf_8_X_026:199 clkbuf_8_X_026:200 714.893063
225 clkbuf_8_X_026:200 clkbuf_8_X_026:201 714.893063
226 clkbuf_8_X_026:201 u25:A 0
227 clkbuf_8_X_026:194 clkbuf_8_X_026:202 571.91445
228 clkbuf_8_X_026:202 clkbuf_8_X_026:203 714.893063
229 clkbuf_8_X_026:203 clkbuf_8_X_026:204 714.893063
230 clkbuf_8_X_026:204 clkbuf_8_X_026:205 714.893063
231 clkbuf_8_X_026:205 clkbuf_8_X_026:206 714.893063
232 clkbuf_8_X_026:206 clkbuf_8_X_026:207 714.893063
233 clkbuf_8_X_026:207 clkbuf_8_X_026:208 714.893063
234 clkbuf_8_X_026:208 clkbuf_8_X_026:209 714.893063
235 clkbuf_8_X_026:209 u26:A 0
236 clkbuf_8_X_026:202 clkbuf_8_X_026:210 571.91445
237 clkbuf_8_X_026:210 clkbuf_8_X_026:211 714.893063
238 clkbuf_8_X_026:211 clkbuf_8_X_026:212 714.893063
239 clkbuf_8_X_026:212 clkbuf_8_X_026:213 714.893063
240 clkbuf_8_X_026:213 clkbuf_8_X_026:214 714.893063
241 clkbuf_8_X_026:214 clkbuf_8_X_026:215 714.893063
242 clkbuf_8_X_026:215 clkbuf_8_X_026:216 714.893063
243 clkbuf_8_X_026:216 clkbuf_8_X_026:217 714.893063
244 clkbuf_8_X_026:217 u27:B 0
245 clkbuf_8_X_026:210 clkbuf_8_X_026:218 571.91445
246 clkbuf_8_X_026:218 clkbuf_8_X_026:219 714.893063
247 clkbuf_8_X_026:219 clkbuf_8_X_026:220 714.893063
248 clkbuf_8_X_026:220 clkbuf_8_X_026:221 714.893063
249 clkbuf_8_X_026:221 clkbuf_8_X_026:222 714.893063
250 clkbuf_8_X_026:222 clkbuf_8_X_026:223 714.893063
251 clkbuf_8_X_026:223 clkbuf_8_X_026:224 714.893063
252 clkbuf_8_X_026:224 clkbuf_8_X_026:225 714.893063
253 clkbuf_8_X_026:225 u28:A 0
254 clkbuf_8_X_026:218 clkbuf_8_X_026:226 571.91445
255 clkbuf_8_X_026:226 clkbuf_8_X_026:227 714.893063
256 clkbuf_8_X_026:227 clkbuf_8_X_026:228 714.893063
257 clkbuf_8_X_026:228 clkbuf_8_X_026:229 714.893063
258 clkbuf_8_X_026:229 clkbuf_8_X_026:230 714.893063
259 clkbuf_8_X_026:230 clkbuf_8_X_026:231 714.893063
260 clkbuf_8_X_026:231 clkbuf_8_X_026:232 714.893063
261 clkbuf_8_X_026:232 clkbuf_8_X_026:233 714.893063
262 clkbuf_8_X_026:233 u29:A 0
263 clkbuf_8_X_026:226 clkbuf_8_X_026:234 571.91445
264 clkbuf_8_X_026:234 clkbuf_8_X_026:235 714.893063
265 clkbuf_8_X_026:235 clkbuf_8_X_026:236 714.893063
266 clkbuf_8_X_026:236 clkbuf_8_X_026:237 714.893063
267 clkbuf_8_X_026:237 clkbuf_8_X_026:238 714.893063
268 clkbuf_8_X_026:238 clkbuf_8_X_026:239 714.893063
269 clkbuf_8_X_026:239 clkbuf_8_X_026:240 714.893063
270 clkbuf_8_X_026:240 clkbuf_8_X_026:241 714.893063
271 clkbuf_8_X_026:241 u30:B 0
272 clkbuf_8_X_026:234 clkbuf_8_X_026:242 571.91445
273 clkbuf_8_X_026:242 clkbuf_8_X_026:243 714.893063
274 clkbuf_8_X_026:243 clkbuf_8_X_026:244 714.893063
275 clkbuf_8_X_026:244 clkbuf_8_X_026:245 714.893063
276 clkbuf_8_X_026:245 clkbuf_8_X_026:246 714.893063
277 clkbuf_8_X_026:246 clkbuf_8_X_026:247 714.893063
278 clkbuf_8_X_026:247 clkbuf_8_X_026:248 714.893063
279 clkbuf_8_X_026:248 clkbuf_8_X_026:249 714.893063
280 clkbuf_8_X_026:249 u31:B 0
281 clkbuf_8_X_026:242 clkbuf_8_X_026:250 571.91445
282 clkbuf_8_X_026:250 clkbuf_8_X_026:251 714.893063
283 clkbuf_8_X_026:251 clkbuf_8_X_026:252 714.893063
284 clkbuf_8_X_026:252 clkbuf_8_X_026:253 714.893063
285 clkbuf_8_X_026:253 clkbuf_8_X_026:254 714.893063
286 clkbuf_8_X_026:254 clkbuf_8_X_026:255 714.893063
287 clkbuf_8_X_026:255 clkbuf_8_X_026:256 714.893063
288 clkbuf_8_X_026:256 clkbuf_8_X_026:257 714.893063
289 clkbuf_8_X_026:257 u32:A 0
290 clkbuf_8_X_026:250 clkbuf_8_X_026:258 571.91445
291 clkbuf_8_X_026:258 clkbuf_8_X_026:259 714.893063
292 clkbuf_8_X_026:259 clkbuf_8_X_026:260 714.893063
293 clkbuf_8_X_026:260 clkbuf_8_X_026:261 714.893063
294 clkbuf_8_X_026:261 clkbuf_8_X_026:262 714.893063
295 clkbuf_8_X_026:262 clkbuf_8_X_026:263 714.893063
296 clkbuf_8_X_026:263 clkbuf_8_X_026:264 714.893063
297 clkbuf_8_X_026:264 clkbuf_8_X_026:265 714.893063
298 clkbuf_8_X_026:265 u33:B 0
299 clkbuf_8_X_026:258 clkbuf_8_X_026:266 571.91445
300 clkbuf_8_X_026:266 clkbuf_8_X_026:267 714.893063
301 clkbuf_8_X_026:267 clkbuf_8_X_026:268 714.893063
302 clkbuf_8_X_026:268 clkbuf_8_X_026:269 714.893063
303 clkbuf_8_X_026:269 clkbuf_8_X_026:270 714.893063
304 clkbuf_8_X_026:270 clkbuf_8_X_026:271 714.893063
305 clkbuf_8_X_026:271 clkbuf_8_X_026:272 714.893063
306 clkbuf_8_X_026:272 clkbuf_8_X_026:273 714.893063
307 clkbuf_8_X_026:273 u34:B 0
308 clkbuf_8_X_026:266 clkbuf_8_X_026:274 571.91445
309 clkbuf_8_X_026:274 clkbuf_8_X_026:275 714.893063
310 clkbuf_8_X_026:275 clkbuf_8_X_026:276 714.893063
311 clkbuf_8_X_026:276 clkbuf_8_X_026:277 714.893063
312 clkbuf_8_X_026:277 clkbuf_8_X_026:278 714.893063
313 clkbuf_8_X_026:278 clkbuf_8_X_026:279 714.893063
314 clkbuf_8_X_026:279 clkbuf_8_X_026:280 714.893063
315 clkbuf_8_X_026:280 clkbuf_8_X_026:281 714.893063
316 clkbuf_8_X_026:281 u35:B 0
*END
