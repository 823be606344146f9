// Written by abceff nets -seed 1
// Case net clkbuf_8_X_025: clkbuf_8 X driving a comb of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_025"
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

*D_NET clkbuf_8_X_025 223.361475
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__nand3_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:C I *D sky130_fd_sc_hd__nand3_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:B I *D sky130_fd_sc_hd__xnor2_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__xnor2_1
*I u26:A I *D sky130_fd_sc_hd__nand2_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__nand2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__xnor2_1
*I u32:A I *D sky130_fd_sc_hd__xnor2_1
*I u33:A I *D sky130_fd_sc_hd__nand2_1
*I u34:B I *D sky130_fd_sc_hd__nand2_1
*I u35:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_025:1 0.327269561
2 clkbuf_8_X_025:2 1.06362607
3 clkbuf_8_X_025:3 0.818173902
4 clkbuf_8_X_025:4 0.818173902
5 clkbuf_8_X_025:5 0.818173902
6 clkbuf_8_X_025:6 0.818173902
7 clkbuf_8_X_025:7 0.818173902
8 clkbuf_8_X_025:8 0.818173902
9 clkbuf_8_X_025:9 0.409086951
10 clkbuf_8_X_025:10 1.06362607
11 clkbuf_8_X_025:11 0.818173902
12 clkbuf_8_X_025:12 0.818173902
13 clkbuf_8_X_025:13 0.818173902
14 clkbuf_8_X_025:14 0.818173902
15 clkbuf_8_X_025:15 0.818173902
16 clkbuf_8_X_025:16 0.818173902
17 clkbuf_8_X_025:17 0.409086951
18 clkbuf_8_X_025:18 1.06362607
19 clkbuf_8_X_025:19 0.818173902
20 clkbuf_8_X_025:20 0.818173902
21 clkbuf_8_X_025:21 0.818173902
22 clkbuf_8_X_025:22 0.818173902
23 clkbuf_8_X_025:23 0.818173902
24 clkbuf_8_X_025:24 0.818173902
25 clkbuf_8_X_025:25 0.409086951
26 clkbuf_8_X_025:26 1.06362607
27 clkbuf_8_X_025:27 0.818173902
28 clkbuf_8_X_025:28 0.818173902
29 clkbuf_8_X_025:29 0.818173902
30 clkbuf_8_X_025:30 0.818173902
31 clkbuf_8_X_025:31 0.818173902
32 clkbuf_8_X_025:32 0.818173902
33 clkbuf_8_X_025:33 0.409086951
34 clkbuf_8_X_025:34 1.06362607
35 clkbuf_8_X_025:35 0.818173902
36 clkbuf_8_X_025:36 0.818173902
37 clkbuf_8_X_025:37 0.818173902
38 clkbuf_8_X_025:38 0.818173902
39 clkbuf_8_X_025:39 0.818173902
40 clkbuf_8_X_025:40 0.818173902
41 clkbuf_8_X_025:41 0.409086951
42 clkbuf_8_X_025:42 1.06362607
43 clkbuf_8_X_025:43 0.818173902
44 clkbuf_8_X_025:44 0.818173902
45 clkbuf_8_X_025:45 0.818173902
46 clkbuf_8_X_025:46 0.818173902
47 clkbuf_8_X_025:47 0.818173902
48 clkbuf_8_X_025:48 0.818173902
49 clkbuf_8_X_025:49 0.409086951
50 clkbuf_8_X_025:50 1.06362607
51 clkbuf_8_X_025:51 0.818173902
52 clkbuf_8_X_025:52 0.818173902
53 clkbuf_8_X_025:53 0.818173902
54 clkbuf_8_X_025:54 0.818173902
55 clkbuf_8_X_025:55 0.818173902
56 clkbuf_8_X_025:56 0.818173902
57 clkbuf_8_X_025:57 0.409086951
58 clkbuf_8_X_025:58 1.06362607
59 clkbuf_8_X_025:59 0.818173902
60 clkbuf_8_X_025:60 0.818173902
61 clkbuf_8_X_025:61 0.818173902
62 clkbuf_8_X_025:62 0.818173902
63 clkbuf_8_X_025:63 0.818173902
64 clkbuf_8_X_025:64 0.818173902
65 clkbuf_8_X_025:65 0.409086951
66 clkbuf_8_X_025:66 1.06362607
67 clkbuf_8_X_025:67 0.818173902
68 clkbuf_8_X_025:68 0.818173902
69 clkbuf_8_X_025:69 0.818173902
70 clkbuf_8_X_025:70 0.818173902
71 clkbuf_8_X_025:71 0.818173902
72 clkbuf_8_X_025:72 0.818173902
73 clkbuf_8_X_025:73 0.409086951
74 clkbuf_8_X_025:74 1.06362607
75 clkbuf_8_X_025:75 0.818173902
76 clkbuf_8_X_025:76 0.818173902
77 clkbuf_8_X_025:77 0.818173902
78 clkbuf_8_X_025:78 0.818173902
79 clkbuf_8_X_025:79 0.818173902
80 clkbuf_8_X_025:80 0.818173902
81 clkbuf_8_X_025:81 0.409086951
82 clkbuf_8_X_025:82 1.06362607
83 clkbuf_8_X_025:83 0.818173902
84 clkbuf_8_X_025:84 0.818173902
85 clkbuf_8_X_025:85 0.818173902
86 clkbuf_8_X_025:86 0.818173902
87 clkbuf_8_X_025:87 0.818173902
88 clkbuf_8_X_025:88 0.818173902
89 clkbuf_8_X_025:89 0.409086951
90 clkbuf_8_X_025:90 1.06362607
91 clkbuf_8_X_025:91 0.818173902
92 clkbuf_8_X_025:92 0.818173902
93 clkbuf_8_X_025:93 0.818173902
94 clkbuf_8_X_025:94 0.818173902
95 clkbuf_8_X_025:95 0.818173902
96 clkbuf_8_X_025:96 0.818173902
97 clkbuf_8_X_025:97 0.409086951
98 clkbuf_8_X_025:98 1.06362607
99 clkbuf_8_X_025:99 0.818173902
100 clkbuf_8_X_025:100 0.818173902
101 clkbuf_8_X_025:101 0.818173902
102 clkbuf_8_X_025:102 0.818173902
103 clkbuf_8_X_025:103 0.818173902
104 clkbuf_8_X_025:104 0.818173902
105 clkbuf_8_X_025:105 0.409086951
106 clkbuf_8_X_025:106 1.06362607
107 clkbuf_8_X_025:107 0.818173902
108 clkbuf_8_X_025:108 0.818173902
109 clkbuf_8_X_025:109 0.818173902
110 clkbuf_8_X_025:110 0.818173902
111 clkbuf_8_X_025:111 0.818173902
112 clkbuf_8_X_025:112 0.818173902
113 clkbuf_8_X_025:113 0.409086951
114 clkbuf_8_X_025:114 1.06362607
115 clkbuf_8_X_025:115 0.818173902
116 clkbuf_8_X_025:116 0.818173902
117 clkbuf_8_X_025:117 0.818173902
118 clkbuf_8_X_025:118 0.818173902
119 clkbuf_8_X_025:119 0.818173902
120 clkbuf_8_X_025:120 0.818173902
121 clkbuf_8_X_025:121 0.409086951
122 clkbuf_8_X_025:122 1.06362607
123 clkbuf_8_X_025:123 0.818173902
124 clkbuf_8_X_025:124 0.818173902
125 clkbuf_8_X_025:125 0.818173902
126 clkbuf_8_X_025:126 0.818173902
127 clkbuf_8_X_025:127 0.818173902
128 clkbuf_8_X_025:128 0.818173902
129 clkbuf_8_X_025:129 0.409086951
130 clkbuf_8_X_025:130 1.06362607
131 clkbuf_8_X_025:131 0.818173902
132 clkbuf_8_X_025:132 0.818173902
133 clkbuf_8_X_025:133 0.818173902
134 clkbuf_8_X_025:134 0.818173902
135 clkbuf_8_X_025:135 0.818173902
136 clkbuf_8_X_025:136 0.818173902
137 clkbuf_8_X_025:137 0.409086951
138 clkbuf_8_X_025:138 1.06362607
139 clkbuf_8_X_025:139 0.818173902
140 clkbuf_8_X_025:140 0.818173902
141 clkbuf_8_X_025:141 0.818173902
142 clkbuf_8_X_025:142 0.818173902
143 clkbuf_8_X_025:143 0.818173902
144 clkbuf_8_X_025:144 0.818173902
145 clkbuf_8_X_025:145 0.409086951
146 clkbuf_8_X_025:146 1.06362607
147 clkbuf_8_X_025:147 0.818173902
148 clkbuf_8_X_025:148 0.818173902
149 clkbuf_8_X_025:149 0.818173902
150 clkbuf_8_X_025:150 0.818173902
151 clkbuf_8_X_025:151 0.818173902
152 clkbuf_8_X_025:152 0.818173902
153 clkbuf_8_X_025:153 0.409086951
154 clkbuf_8_X_025:154 1.06362607
155 clkbuf_8_X_025:155 0.818173902
156 clkbuf_8_X_025:156 0.818173902
157 clkbuf_8_X_025:157 0.818173902
158 clkbuf_8_X_025:158 0.818173902
159 clkbuf_8_X_025:159 0.818173902
160 clkbuf_8_X_025:160 0.818173902
161 clkbuf_8_X_025:161 0.409086951
162 clkbuf_8_X_025:162 1.06362607
163 clkbuf_8_X_025:163 0.818173902
164 clkbuf_8_X_025:164 0.818173902
165 clkbuf_8_X_025:165 0.818173902
166 clkbuf_8_X_025:166 0.818173902
167 clkbuf_8_X_025:167 0.818173902
168 clkbuf_8_X_025:168 0.818173902
169 clkbuf_8_X_025:169 0.409086951
170 clkbuf_8_X_025:170 1.06362607
171 clkbuf_8_X_025:171 0.818173902
172 clkbuf_8_X_025:172 0.818173902
173 clkbuf_8_X_025:173 0.818173902
174 clkbuf_8_X_025:174 0.818173902
175 clkbuf_8_X_025:175 0.818173902
176 clkbuf_8_X_025:176 0.818173902
177 clkbuf_8_X_025:177 0.409086951
178 clkbuf_8_X_025:178 1.06362607
179 clkbuf_8_X_025:179 0.818173902
180 clkbuf_8_X_025:180 0.818173902
181 clkbuf_8_X_025:181 0.818173902
182 clkbuf_8_X_025:182 0.818173902
183 clkbuf_8_X_025:183 0.818173902
184 clkbuf_8_X_025:184 0.818173902
185 clkbuf_8_X_025:185 0.409086951
186 clkbuf_8_X_025:186 1.06362607
187 clkbuf_8_X_025:187 0.818173902
188 clkbuf_8_X_025:188 0.818173902
189 clkbuf_8_X_025:189 0.818173902
190 clkbuf_8_X_025:190 0.818173902
191 clkbuf_8_X_025:191 0.818173902
192 clkbuf_8_X_025:192 0.818173902
193 clkbuf_8_X_025:193 0.409086951
194 clkbuf_8_X_025:194 1.06362607
195 clkbuf_8_X_025:195 0.818173902
196 clkbuf_8_X_025:196 0.818173902
197 clkbuf_8_X_025:197 0.818173902
198 clkbuf_8_X_025:198 0.818173902
199 clkbuf_8_X_025:199 0.818173902
200 clkbuf_8_X_025:200 0.818173902
201 clkbuf_8_X_025:201 0.409086951
202 clkbuf_8_X_025:202 1.06362607
203 clkbuf_8_X_025:203 0.818173902
204 clkbuf_8_X_025:204 0.818173902
205 clkbuf_8_X_025:205 0.818173902
206 clkbuf_8_X_025:206 0.818173902
207 clkbuf_8_X_025:207 0.818173902
208 clkbuf_8_X_025:208 0.818173902
209 clkbuf_8_X_025:209 0.409086951
210 clkbuf_8_X_025:210 1.06362607
211 clkbuf_8_X_025:211 0.818173902
212 clkbuf_8_X_025:212 0.818173902
213 clkbuf_8_X_025:213 0.818173902
214 clkbuf_8_X_025:214 0.818173902
215 clkbuf_8_X_025:215 0.818173902
216 clkbuf_8_X_025:216 0.818173902
217 clkbuf_8_X_025:217 0.409086951
218 clkbuf_8_X_025:218 1.06362607
219 clkbuf_8_X_025:219 0.818173902
220 clkbuf_8_X_025:220 0.818173902
221 clkbuf_8_X_025:221 0.818173902
222 clkbuf_8_X_025:222 0.818173902
223 clkbuf_8_X_025:223 0.818173902
224 clkbuf_8_X_025:224 0.818173902
225 clkbuf_8_X_025:225 0.409086951
226 clkbuf_8_X_025:226 1.06362607
227 clkbuf_8_X_025:227 0.818173902
228 clkbuf_8_X_025:228 0.818173902
229 clkbuf_8_X_025:229 0.818173902
230 clkbuf_8_X_025:230 0.818173902
231 clkbuf_8_X_025:231 0.818173902
232 clkbuf_8_X_025:232 0.818173902
233 clkbuf_8_X_025:233 0.409086951
234 clkbuf_8_X_025:234 1.06362607
235 clkbuf_8_X_025:235 0.818173902
236 clkbuf_8_X_025:236 0.818173902
237 clkbuf_8_X_025:237 0.818173902
238 clkbuf_8_X_025:238 0.818173902
239 clkbuf_8_X_025:239 0.818173902
240 clkbuf_8_X_025:240 0.818173902
241 clkbuf_8_X_025:241 0.409086951
242 clkbuf_8_X_025:242 1.06362607
243 clkbuf_8_X_025:243 0.818173902
244 clkbuf_8_X_025:244 0.818173902
245 clkbuf_8_X_025:245 0.818173902
246 clkbuf_8_X_025:246 0.818173902
247 clkbuf_8_X_025:247 0.818173902
248 clkbuf_8_X_025:248 0.818173902
249 clkbuf_8_X_025:249 0.409086951
250 clkbuf_8_X_025:250 1.06362607
251 clkbuf_8_X_025:251 0.818173902
252 clkbuf_8_X_025:252 0.818173902
253 clkbuf_8_X_025:253 0.818173902
254 clkbuf_8_X_025:254 0.818173902
255 clkbuf_8_X_025:255 0.818173902
256 clkbuf_8_X_025:256 0.818173902
257 clkbuf_8_X_025:257 0.409086951
258 clkbuf_8_X_025:258 1.06362607
259 clkbuf_8_X_025:259 0.818173902
260 clkbuf_8_X_025:260 0.818173902
261 clkbuf_8_X_025:261 0.818173902
262 clkbuf_8_X_025:262 0.818173902
263 clkbuf_8_X_025:263 0.818173902
264 clkbuf_8_X_025:264 0.818173902
265 clkbuf_8_X_025:265 0.409086951
266 clkbuf_8_X_025:266 1.06362607
267 clkbuf_8_X_025:267 0.818173902
268 clkbuf_8_X_025:268 0.818173902
269 clkbuf_8_X_025:269 0.818173902
270 clkbuf_8_X_025:270 0.818173902
271 clkbuf_8_X_025:271 0.818173902
272 clkbuf_8_X_025:272 0.818173902
273 clkbuf_8_X_025:273 0.409086951
274 clkbuf_8_X_025:274 0.736356512
275 clkbuf_8_X_025:275 0.818173902
276 clkbuf_8_X_025:276 0.818173902
277 clkbuf_8_X_025:277 0.818173902
278 clkbuf_8_X_025:278 0.818173902
279 clkbuf_8_X_025:279 0.818173902
280 clkbuf_8_X_025:280 0.818173902
281 clkbuf_8_X_025:281 0.409086951
*RES
1 u0:X clkbuf_8_X_025:1 0
2 clkbuf_8_X_025:1 clkbuf_8_X_025:2 562.066352
3 clkbuf_8_X_025:2 clkbuf_8_X_025:3 702.58294
4 clkbuf_8_X_025:3 clkbuf_8_X_025:4 702.58294
5 clkbuf_8_X_025:4 clkbuf_8_X_025:5 702.58294
6 clkbuf_8_X_025:5 clkbuf_8_X_025:6 702.58294
7 clkbuf_8_X_025:6 clkbuf_8_X_025:7 702.58294
8 clkbuf_8_X_025:7 clkbuf_8_X_025:8 702.58294
9 clkbuf_8_X_025:8 clkbuf_8_X_025:9 702.58294
10 clkbuf_8_X_025:9 u1:B 0
11 clkbuf_8_X_025:2 clkbuf_8_X_025:10 562.066352
12 clkbuf_8_X_025:10 clkbuf_8_X_025:11 702.58294
13 clkbuf_8_X_025:11 clkbuf_8_X_025:12 702.58294
14 clkbuf_8_X_025:12 clkbuf_8_X_025:13 702.58294
15 clkbuf_8_X_025:13 clkbuf_8_X_025:14 702.58294
16 clkbuf_8_X_025:14 clkbuf_8_X_025:15 702.58294
17 clkbuf_8_X_025:15 clkbuf_8_X_025:16 702.58294
18 clkbuf_8_X_025:16 clkbuf_8_X_025:17 702.58294
19 clkbuf_8_X_025:17 u2:B 0
20 clkbuf_8_X_025:10 clkbuf_8_X_025:18 562.066352
21 clkbuf_8_X_025:18 clkbuf_8_X_025:19 702.58294
22 clkbuf_8_X_025:19 clkbuf_8_X_025:20 702.58294
23 clkbuf_8_X_025:20 clkbuf_8_X_025:21 702.58294
24 clkbuf_8_X_025:21 clkbuf_8_X_025:22 702.58294
25 clkbuf_8_X_025:22 clkbuf_8_X_025:23 702.58294
26 clkbuf_8_X_025:23 clkbuf_8_X_025:24 702.58294
27 clkbuf_8_X_025:24 clkbuf_8_X_025:25 702.58294
28 clkbuf_8_X_025:25 u3:B 0
29 clkbuf_8_X_025:18 clkbuf_8_X_025:26 562.066352
30 clkbuf_8_X_025:26 clkbuf_8_X_025:27 702.58294
31 clkbuf_8_X_025:27 clkbuf_8_X_025:28 702.58294
32 clkbuf_8_X_025:28 clkbuf_8_X_025:29 702.58294
33 clkbuf_8_X_025:29 clkbuf_8_X_025:30 702.58294
34 clkbuf_8_X_025:30 clkbuf_8_X_025:31 702.58294
35 clkbuf_8_X_025:31 clkbuf_8_X_025:32 702.58294
36 clkbuf_8_X_025:32 clkbuf_8_X_025:33 702.58294
37 clkbuf_8_X_025:33 u4:B 0
38 clkbuf_8_X_025:26 clkbuf_8_X_025:34 562.066352
39 clkbuf_8_X_025:34 clkbuf_8_X_025:35 702.58294
40 clkbuf_8_X_025:35 clkbuf_8_X_025:36 702.58294
41 clkbuf_8_X_025:36 clkbuf_8_X_025:37 702.58294
42 clkbuf_8_X_025:37 clkbuf_8_X_025:38 702.58294
43 clkbuf_8_X_025:38 clkbuf_8_X_025:39 702.58294
44 clkbuf_8_X_025:39 clkbuf_8_X_025:40 702.58294
45 clkbuf_8_X_025:40 clkbuf_8_X_025:41 702.58294
46 clkbuf_8_X_025:41 u5:A 0
47 clkbuf_8_X_025:34 clkbuf_8_X_025:42 562.066352
48 clkbuf_8_X_025:42 clkbuf_8_X_025:43 702.58294
49 clkbuf_8_X_025:43 clkbuf_8_X_025:44 702.58294
50 clkbuf_8_X_025:44 clkbuf_8_X_025:45 702.58294
51 clkbuf_8_X_025:45 clkbuf_8_X_025:46 702.58294
52 clkbuf_8_X_025:46 clkbuf_8_X_025:47 702.58294
53 clkbuf_8_X_025:47 clkbuf_8_X_025:48 702.58294
54 clkbuf_8_X_025:48 clkbuf_8_X_025:49 702.58294
55 clkbuf_8_X_025:49 u6:B 0
56 clkbuf_8_X_025:42 clkbuf_8_X_025:50 562.066352
57 clkbuf_8_X_025:50 clkbuf_8_X_025:51 702.58294
58 clkbuf_8_X_025:51 clkbuf_8_X_025:52 702.58294
59 clkbuf_8_X_025:52 clkbuf_8_X_025:53 702.58294
60 clkbuf_8_X_025:53 clkbuf_8_X_025:54 702.58294
61 clkbuf_8_X_025:54 clkbuf_8_X_025:55 702.58294
62 clkbuf_8_X_025:55 clkbuf_8_X_025:56 702.58294
63 clkbuf_8_X_025:56 clkbuf_8_X_025:57 702.58294
64 clkbuf_8_X_025:57 u7:B 0
65 clkbuf_8_X_025:50 clkbuf_8_X_025:58 562.066352
66 clkbuf_8_X_025:58 clkbuf_8_X_025:59 702.58294
67 clkbuf_8_X_025:59 clkbuf_8_X_025:60 702.58294
68 clkbuf_8_X_025:60 clkbuf_8_X_025:61 702.58294
69 clkbuf_8_X_025:61 clkbuf_8_X_025:62 702.58294
70 clkbuf_8_X_025:62 clkbuf_8_X_025:63 702.58294
71 clkbuf_8_X_025:63 clkbuf_8_X_025:64 702.58294
72 clkbuf_8_X_025:64 clkbuf_8_X_025:65 702.58294
73 clkbuf_8_X_025:65 u8:A 0
74 clkbuf_8_X_025:58 clkbuf_8_X_025:66 562.066352
75 clkbuf_8_X_025:66 clkbuf_8_X_025:67 702.58294
76 clkbuf_8_X_025:67 clkbuf_8_X_025:68 702.58294
77 clkbuf_8_X_025:68 clkbuf_8_X_025:69 702.58294
78 clkbuf_8_X_025:69 clkbuf_8_X_025:70 702.58294
79 clkbuf_8_X_025:70 clkbuf_8_X_025:71 702.58294
80 clkbuf_8_X_025:71 clkbuf_8_X_025:72 702.58294
81 clkbuf_8_X_025:72 clkbuf_8_X_025:73 702.58294
82 clkbuf_8_X_025:73 u9:B 0
83 clkbuf_8_X_025:66 clkbuf_8_X_025:74 562.066352
84 clkbuf_8_X_025:74 clkbuf_8_X_025:75 702.58294
85 clkbuf_8_X_025:75 clkbuf_8_X_025:76 702.58294
86 clkbuf_8_X_025:76 clkbuf_8_X_025:77 702.58294
87 clkbuf_8_X_025:77 clkbuf_8_X_025:78 702.58294
88 clkbuf_8_X_025:78 clkbuf_8_X_025:79 702.58294
89 clkbuf_8_X_025:79 clkbuf_8_X_025:80 702.58294
90 clkbuf_8_X_025:80 clkbuf_8_X_025:81 702.58294
91 clkbuf_8_X_025:81 u10:B 0
92 clkbuf_8_X_025:74 clkbuf_8_X_025:82 562.066352
93 clkbuf_8_X_025:82 clkbuf_8_X_025:83 702.58294
94 clkbuf_8_X_025:83 clkbuf_8_X_025:84 702.58294
95 clkbuf_8_X_025:84 clkbuf_8_X_025:85 702.58294
96 clkbuf_8_X_025:85 clkbuf_8_X_025:86 702.58294
97 clkbuf_8_X_025:86 clkbuf_8_X_025:87 702.58294
98 clkbuf_8_X_025:87 clkbuf_8_X_025:88 702.58294
99 clkbuf_8_X_025:88 clkbuf_8_X_025:89 702.58294
100 clkbuf_8_X_025:89 u11:B 0
101 clkbuf_8_X_025:82 clkbuf_8_X_025:90 562.066352
102 clkbuf_8_X_025:90 clkbuf_8_X_025:91 702.58294
103 clkbuf_8_X_025:91 clkbuf_8_X_025:92 702.58294
104 clkbuf_8_X_025:92 clkbuf_8_X_025:93 702.58294
105 clkbuf_8_X_025:93 clkbuf_8_X_025:94 702.58294
106 clkbuf_8_X_025:94 clkbuf_8_X_025:95 702.58294
107 clkbuf_8_X_025:95 clkbuf_8_X_025:96 702.58294
108 clkbuf_8_X_025:96 clkbuf_8_X_025:97 702.58294
109 clkbuf_8_X_025:97 u12:A 0
110 clkbuf_8_X_025:90 clkbuf_8_X_025:98 562.066352
111 clkbuf_8_X_025:98 clkbuf_8_X_025:99 702.58294
112 clkbuf_8_X_025:99 clkbuf_8_X_025:100 702.58294
113 clkbuf_8_X_025:100 clkbuf_8_X_025:101 702.58294
114 clkbuf_8_X_025:101 clkbuf_8_X_025:102 702.58294
115 clkbuf_8_X_025:102 clkbuf_8_X_025:103 702.58294
116 clkbuf_8_X_025:103 clkbuf_8_X_025:104 702.58294
117 clkbuf_8_X_025:104 clkbuf_8_X_025:105 702.58294
118 clkbuf_8_X_025:105 u13:A 0
119 clkbuf_8_X_025:98 clkbuf_8_X_025:106 562.066352
120 clkbuf_8_X_025:106 clkbuf_8_X_025:107 702.58294
121 clkbuf_8_X_025:107 clkbuf_8_X_025:108 702.58294
122 clkbuf_8_X_025:108 clkbuf_8_X_025:109 702.58294
123 clkbuf_8_X_025:109 clkbuf_8_X_025:110 702.58294
124 clkbuf_8_X_025:110 clkbuf_8_X_025:111 702.58294
125 clkbuf_8_X_025:111 clkbuf_8_X_025:112 702.58294
126 clkbuf_8_X_025:112 clkbuf_8_X_025:113 702.58294
127 clkbuf_8_X_025:113 u14:B 0
128 clkbuf_8_X_025:106 clkbuf_8_X_025:114 562.066352
129 clkbuf_8_X_025:114 clkbuf_8_X_025:115 702.58294
130 clkbuf_8_X_025:115 clkbuf_8_X_025:116 702.58294
131 clkbuf_8_X_025:116 clkbuf_8_X_025:117 702.58294
132 clkbuf_8_X_025:117 clkbuf_8_X_025:118 702.58294
133 clkbuf_8_X_025:118 clkbuf_8_X_025:119 702.58294
134 clkbuf_8_X_025:119 clkbuf_8_X_025:120 702.58294
135 clkbuf_8_X_025:120 clkbuf_8_X_025:121 702.58294
136 clkbuf_8_X_025:121 u15:C 0
137 clkbuf_8_X_025:114 clkbuf_8_X_025:122 562.066352
138 clkbuf_8_X_025:122 clkbuf_8_X_025:123 702.58294
139 clkbuf_8_X_025:123 clkbuf_8_X_025:124 702.58294
140 clkbuf_8_X_025:124 clkbuf_8_X_025:125 702.58294
141 clkbuf_8_X_025:125 clkbuf_8_X_025:126 702.58294
142 clkbuf_8_X_025:126 clkbuf_8_X_025:127 702.58294
143 clkbuf_8_X_025:127 clkbuf_8_X_025:128 702.58294
144 clkbuf_8_X_025:128 clkbuf_8_X_025:129 702.58294
145 clkbuf_8_X_025:129 u16:B 0
146 clkbuf_8_X_025:122 clkbuf_8_X_025:130 562.066352
147 clkbuf_8_X_025:130 clkbuf_8_X_025:131 702.58294
148 clkbuf_8_X_025:131 clkbuf_8_X_025:132 702.58294
149 clkbuf_8_X_025:132 clkbuf_8_X_025:133 702.58294
150 clkbuf_8_X_025:133 clkbuf_8_X_025:134 702.58294
151 clkbuf_8_X_025:134 clkbuf_8_X_025:135 702.58294
152 clkbuf_8_X_025:135 clkbuf_8_X_025:136 702.58294
153 clkbuf_8_X_025:136 clkbuf_8_X_025:137 702.58294
154 clkbuf_8_X_025:137 u17:B 0
155 clkbuf_8_X_025:130 clkbuf_8_X_025:138 562.066352
156 clkbuf_8_X_025:138 clkbuf_8_X_025:139 702.58294
157 clkbuf_8_X_025:139 clkbuf_8_X_025:140 702.58294
158 clkbuf_8_X_025:140 clkbuf_8_X_025:141 702.58294
159 clkbuf_8_X_025:141 clkbuf_8_X_025:142 702.58294
160 clkbuf_8_X_025:142 clkbuf_8_X_025:143 702.58294
161 clkbuf_8_X_025:143 clkbuf_8_X_025:144 702.58294
162 clkbuf_8_X_025:144 clkbuf_8_X_025:145 702.58294
163 clkbuf_8_X_025:145 u18:A 0
164 clkbuf_8_X_025:138 clkbuf_8_X_025:146 562.066352
165 clkbuf_8_X_025:146 clkbuf_8_X_025:147 702.58294
166 clkbuf_8_X_025:147 clkbuf_8_X_025:148 702.58294
167 clkbuf_8_X_025:148 clkbuf_8_X_025:149 702.58294
168 clkbuf_8_X_025:149 clkbuf_8_X_025:150 702.58294
169 clkbuf_8_X_025:150 clkbuf_8_X_025:151 702.58294
170 clkbuf_8_X_025:151 clkbuf_8_X_025:152 702.58294
171 clkbuf_8_X_025:152 clkbuf_8_X_025:153 702.58294
172 clkbuf_8_X_025:153 u19:A 0
173 clkbuf_8_X_025:146 clkbuf_8_X_025:154 562.066352
174 clkbuf_8_X_025:154 clkbuf_8_X_025:155 702.58294
175 clkbuf_8_X_025:155 clkbuf_8_X_025:156 702.58294
176 clkbuf_8_X_025:156 clkbuf_8_X_025:157 702.58294
177 clkbuf_8_X_025:157 clkbuf_8_X_025:158 702.58294
178 clkbuf_8_X_025:158 clkbuf_8_X_025:159 702.58294
179 clkbuf_8_X_025:159 clkbuf_8_X_025:160 702.58294
180 clkbuf_8_X_025:160 clkbuf_8_X_025:161 702.58294
181 clkbuf_8_X_025:161 u20:A 0
182 clkbuf_8_X_025:154 clkbuf_8_X_025:162 562.066352
183 clkbuf_8_X_025:162 clkbuf_8_X_025:163 702.58294
184 clkbuf_8_X_025:163 clkbuf_8_X_025:164 702.58294
185 clkbuf_8_X_025:164 clkbuf_8_X_025:165 702.58294
186 clkbuf_8_X_025:165 clkbuf_8_X_025:166 702.58294
187 clkbuf_8_X_025:166 clkbuf_8_X_025:167 702.58294
188 clkbuf_8_X_025:167 clkbuf_8_X_025:168 702.58294
189 clkbuf_8_X_025:168 clkbuf_8_X_025:169 702.58294
190 clkbuf_8_X_025:169 u21:B 0
191 clkbuf_8_X_025:162 clkbuf_8_X_025:170 562.066352
192 clkbuf_8_X_025:170 clkbuf_8_X_025:171 702.58294
193 clkbuf_8_X_025:171 clkbuf_8_X_025:172 702.58294
194 clkbuf_8_X_025:172 clkbuf_8_X_025:173 702.58294
195 clkbuf_8_X_025:173 clkbuf_8_X_025:174 702.58294
196 clkbuf_8_X_025:174 clkbuf_8_X_025:175 702.58294
197 clkbuf_8_X_025:175 clkbuf_8_X_025:176 702.58294
198 clkbuf_8_X_025:176 clkbuf_8_X_025:177 702.58294
199 clkbuf_8_X_025:177 u22:A 0
200 clkbuf_8_X_025:170 clkbuf_8_X_025:178 562.066352
201 clkbuf_8_X_025:178 clkbuf_8_X_025:179 702.58294
202 clkbuf_8_X_025:179 clkbuf_8_X_025:180 702.58294
203 clkbuf_8_X_025:180 clkbuf_8_X_025:181 702.58294
204 clkbuf_8_X_025:181 clkbuf_8_X_025:182 702.58294
205 clkbuf_8_X_025:182 clkbuf_8_X_025:183 702.58294
206 clkbuf_8_X_025:183 clkbuf_8_X_025:184 702.58294
207 clkbuf_8_X_025:184 clkbuf_8_X_025:185 702.58294
208 clkbuf_8_X_025:185 u23:A 0
209 clkbuf_8_X_025:178 clkbuf_8_X_025:186 562.066352
210 clkbuf_8_X_025:186 clkbuf_8_X_025:187 702.58294
211 clkbuf_8_X_025:187 clkbuf_8_X_025:188 702.58294
212 clkbuf_8_X_025:188 clkbuf_8_X_025:189 702.58294
213 clkbuf_8_X_025:189 clkbuf_8_X_025:190 702.58294
214 clkbuf_8_X_025:190 clkbuf_8_X_025:191 702.58294
215 clkbuf_8_X_025:191 clkbuf_8_X_025:192 702.58294
216 clkbuf_8_X_025:192 clkbuf_8_X_025:193 702.58294
217 clkbuf_8_X_025:193 u24:B 0
218 clkbuf_8_X_025:186 clkbuf_8_X_025:194 562.066352
219 clkbuf_8_X_025:194 clkbuf_8_X_025:195 702.58294
220 clkbuf_8_X_025:195 clkbuf_8_X_025:196 702.58294
221 clkbuf_8_X_025:196 clkbuf_8_X_025:197 702.58294
222 clkbuf_8_X_025:197 clkbuf_8_X_025:198 702.58294
223 clkbuf_8_X_025:198 clkbuf_8_X_025:199 702.58294
224 clkbuf_8_X_025:199 clkbuf_8_X_025:200 702.58294
225 clkbuf_8_X_025:200 clkbuf_8_X_025:201 702.58294
226 clkbuf_8_X_025:201 u25:A 0
227 clkbuf_8_X_025:194 clkbuf_8_X_025:202 562.066352
228 clkbuf_8_X_025:202 clkbuf_8_X_025:203 702.58294
229 clkbuf_8_X_025:203 clkbuf_8_X_025:204 702.58294
230 clkbuf_8_X_025:204 clkbuf_8_X_025:205 702.58294
231 clkbuf_8_X_025:205 clkbuf_8_X_025:206 702.58294
232 clkbuf_8_X_025:206 clkbuf_8_X_025:207 702.58294
233 clkbuf_8_X_025:207 clkbuf_8_X_025:208 702.58294
234 clkbuf_8_X_025:208 clkbuf_8_X_025:209 702.58294
235 clkbuf_8_X_025:209 u26:A 0
236 clkbuf_8_X_025:202 clkbuf_8_X_025:210 562.066352
237 clkbuf_8_X_025:210 clkbuf_8_X_025:211 702.58294
238 clkbuf_8_X_025:211 clkbuf_8_X_025:212 702.58294
239 clkbuf_8_X_025:212 clkbuf_8_X_025:213 702.58294
240 clkbuf_8_X_025:213 clkbuf_8_X_025:214 702.58294
241 clkbuf_8_X_025:214 clkbuf_8_X_025:215 702.58294
242 clkbuf_8_X_025:215 clkbuf_8_X_025:216 702.58294
243 clkbuf_8_X_025:216 clkbuf_8_X_025:217 702.58294
244 clkbuf_8_X_025:217 u27:B 0
245 clkbuf_8_X_025:210 clkbuf_8_X_025:218 562.066352
246 clkbuf_8_X_025:218 clkbuf_8_X_025:219 702.58294
247 clkbuf_8_X_025:219 clkbuf_8_X_025:220 702.58294
248 clkbuf_8_X_025:220 clkbuf_8_X_025:221 702.58294
249 clkbuf_8_X_025:221 clkbuf_8_X_025:222 702.58294
250 clkbuf_8_X_025:222 clkbuf_8_X_025:223 702.58294
251 clkbuf_8_X_025:223 clkbuf_8_X_025:224 702.58294
252 clkbuf_8_X_025:224 clkbuf_8_X_025:225 702.58294
253 clkbuf_8_X_025:225 u28:B 0
254 clkbuf_8_X_025:218 clkbuf_8_X_025:226 562.066352
255 clkbuf_8_X_025:226 clkbuf_8_X_025:227 702.58294
256 clkbuf_8_X_025:227 clkbuf_8_X_025:228 702.58294
257 clkbuf_8_X_025:228 clkbuf_8_X_025:229 702.58294
258 clkbuf_8_X_025:229 clkbuf_8_X_025:230 702.58294
259 clkbuf_8_X_025:230 clkbuf_8_X_025:231 702.58294
260 clkbuf_8_X_025:231 clkbuf_8_X_025:232 702.58294
261 clkbuf_8_X_025:232 clkbuf_8_X_025:233 702.58294
262 clkbuf_8_X_025:233 u29:A 0
263 clkbuf_8_X_025:226 clkbuf_8_X_025:234 562.066352
264 clkbuf_8_X_025:234 clkbuf_8_X_025:235 702.58294
265 clkbuf_8_X_025:235 clkbuf_8_X_025:236 702.58294
266 clkbuf_8_X_025:236 clkbuf_8_X_025:237 702.58294
267 clkbuf_8_X_025:237 clkbuf_8_X_025:238 702.58294
268 clkbuf_8_X_025:238 clkbuf_8_X_025:239 702.58294
269 clkbuf_8_X_025:239 clkbuf_8_X_025:240 702.58294
270 clkbuf_8_X_025:240 clkbuf_8_X_025:241 702.58294
271 clkbuf_8_X_025:241 u30:B 0
272 clkbuf_8_X_025:234 clkbuf_8_X_025:242 562.066352
273 clkbuf_8_X_025:242 clkbuf_8_X_025:243 702.58294
274 clkbuf_8_X_025:243 clkbuf_8_X_025:244 702.58294
275 clkbuf_8_X_025:244 clkbuf_8_X_025:245 702.58294
276 clkbuf_8_X_025:245 clkbuf_8_X_025:246 702.58294
277 clkbuf_8_X_025:246 clkbuf_8_X_025:247 702.58294
278 clkbuf_8_X_025:247 clkbuf_8_X_025:248 702.58294
279 clkbuf_8_X_025:248 clkbuf_8_X_025:249 702.58294
280 clkbuf_8_X_025:249 u31:B 0
281 clkbuf_8_X_025:242 clkbuf_8_X_025:250 562.066352
282 clkbuf_8_X_025:250 clkbuf_8_X_025:251 702.58294
283 clkbuf_8_X_025:251 clkbuf_8_X_025:252 702.58294
284 clkbuf_8_X_025:252 clkbuf_8_X_025:253 702.58294
285 clkbuf_8_X_025:253 clkbuf_8_X_025:254 702.58294
286 clkbuf_8_X_025:254 clkbuf_8_X_025:255 702.58294
287 clkbuf_8_X_025:255 clkbuf_8_X_025:256 702.58294
288 clkbuf_8_X_025:256 clkbuf_8_X_025:257 702.58294
289 clkbuf_8_X_025:257 u32:A 0
290 clkbuf_8_X_025:250 clkbuf_8_X_025:258 562.066352
291 clkbuf_8_X_025:258 clkbuf_8_X_025:259 702.58294
292 clkbuf_8_X_025:259 clkbuf_8_X_025:260 702.58294
293 clkbuf_8_X_025:260 clkbuf_8_X_025:261 702.58294
294 clkbuf_8_X_025:261 clkbuf_8_X_025:262 702.58294
295 clkbuf_8_X_025:262 clkbuf_8_X_025:263 702.58294
296 clkbuf_8_X_025:263 clkbuf_8_X_025:264 702.58294
297 clkbuf_8_X_025:264 clkbuf_8_X_025:265 702.58294
298 clkbuf_8_X_025:265 u33:A 0
299 clkbuf_8_X_025:258 clkbuf_8_X_025:266 562.066352
300 clkbuf_8_X_025:266 clkbuf_8_X_025:267 702.58294
301 clkbuf_8_X_025:267 clkbuf_8_X_025:268 702.58294
302 clkbuf_8_X_025:268 clkbuf_8_X_025:269 702.58294
303 clkbuf_8_X_025:269 clkbuf_8_X_025:270 702.58294
304 clkbuf_8_X_025:270 clkbuf_8_X_025:271 702.58294
305 clkbuf_8_X_025:271 clkbuf_8_X_025:272 702.58294
306 clkbuf_8_X_025:272 clkbuf_8_X_025:273 702.58294
307 clkbuf_8_X_025:273 u34:B 0
308 clkbuf_8_X_025:266 clkbuf_8_X_025:274 562.066352
309 clkbuf_8_X_025:274 clkbuf_8_X_025:275 702.58294
310 clkbuf_8_X_025:275 clkbuf_8_X_025:276 702.58294
311 clkbuf_8_X_025:276 clkbuf_8_X_025:277 702.58294
312 clkbuf_8_X_025:277 clkbuf_8_X_025:278 702.58294
313 clkbuf_8_X_025:278 clkbuf_8_X_025:279 702.58294
314 clkbuf_8_X_025:279 clkbuf_8_X_025:280 702.58294
315 clkbuf_8_X_025:280 clkbuf_8_X_025:281 702.58294
316 clkbuf_8_X_025:281 u35:A 0
*END
