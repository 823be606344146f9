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

*D_NET clkbuf_8_X_025 231.628485
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__nand2_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:B I *D sky130_fd_sc_hd__nand2_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__nand2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__nand3_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__xnor2_1
*I u32:A I *D sky130_fd_sc_hd__xnor2_1
*I u33:A I *D sky130_fd_sc_hd__nand2_1
*I u34:A I *D sky130_fd_sc_hd__nand2_1
*I u35:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_025:1 0.339382395
2 clkbuf_8_X_025:2 1.10299278
3 clkbuf_8_X_025:3 0.848455988
4 clkbuf_8_X_025:4 0.848455988
5 clkbuf_8_X_025:5 0.848455988
6 clkbuf_8_X_025:6 0.848455988
7 clkbuf_8_X_025:7 0.848455988
8 clkbuf_8_X_025:8 0.848455988
9 clkbuf_8_X_025:9 0.424227994
10 clkbuf_8_X_025:10 1.10299278
11 clkbuf_8_X_025:11 0.848455988
12 clkbuf_8_X_025:12 0.848455988
13 clkbuf_8_X_025:13 0.848455988
14 clkbuf_8_X_025:14 0.848455988
15 clkbuf_8_X_025:15 0.848455988
16 clkbuf_8_X_025:16 0.848455988
17 clkbuf_8_X_025:17 0.424227994
18 clkbuf_8_X_025:18 1.10299278
19 clkbuf_8_X_025:19 0.848455988
20 clkbuf_8_X_025:20 0.848455988
21 clkbuf_8_X_025:21 0.848455988
22 clkbuf_8_X_025:22 0.848455988
23 clkbuf_8_X_025:23 0.848455988
24 clkbuf_8_X_025:24 0.848455988
25 clkbuf_8_X_025:25 0.424227994
26 clkbuf_8_X_025:26 1.10299278
27 clkbuf_8_X_025:27 0.848455988
28 clkbuf_8_X_025:28 0.848455988
29 clkbuf_8_X_025:29 0.848455988
30 clkbuf_8_X_025:30 0.848455988
31 clkbuf_8_X_025:31 0.848455988
32 clkbuf_8_X_025:32 0.848455988
33 clkbuf_8_X_025:33 0.424227994
34 clkbuf_8_X_025:34 1.10299278
35 clkbuf_8_X_025:35 0.848455988
36 clkbuf_8_X_025:36 0.848455988
37 clkbuf_8_X_025:37 0.848455988
38 clkbuf_8_X_025:38 0.848455988
39 clkbuf_8_X_025:39 0.848455988
40 clkbuf_8_X_025:40 0.848455988
41 clkbuf_8_X_025:41 0.424227994
42 clkbuf_8_X_025:42 1.10299278
43 clkbuf_8_X_025:43 0.848455988
44 clkbuf_8_X_025:44 0.848455988
45 clkbuf_8_X_025:45 0.848455988
46 clkbuf_8_X_025:46 0.848455988
47 clkbuf_8_X_025:47 0.848455988
48 clkbuf_8_X_025:48 0.848455988
49 clkbuf_8_X_025:49 0.424227994
50 clkbuf_8_X_025:50 1.10299278
51 clkbuf_8_X_025:51 0.848455988
52 clkbuf_8_X_025:52 0.848455988
53 clkbuf_8_X_025:53 0.848455988
54 clkbuf_8_X_025:54 0.848455988
55 clkbuf_8_X_025:55 0.848455988
56 clkbuf_8_X_025:56 0.848455988
57 clkbuf_8_X_025:57 0.424227994
58 clkbuf_8_X_025:58 1.10299278
59 clkbuf_8_X_025:59 0.848455988
60 clkbuf_8_X_025:60 0.848455988
61 clkbuf_8_X_025:61 0.848455988
62 clkbuf_8_X_025:62 0.848455988
63 clkbuf_8_X_025:63 0.848455988
64 clkbuf_8_X_025:64 0.848455988
65 clkbuf_8_X_025:65 0.424227994
66 clkbuf_8_X_025:66 1.10299278
67 clkbuf_8_X_025:67 0.848455988
68 clkbuf_8_X_025:68 0.848455988
69 clkbuf_8_X_025:69 0.848455988
70 clkbuf_8_X_025:70 0.848455988
71 clkbuf_8_X_025:71 0.848455988
72 clkbuf_8_X_025:72 0.848455988
73 clkbuf_8_X_025:73 0.424227994
74 clkbuf_8_X_025:74 1.10299278
75 clkbuf_8_X_025:75 0.848455988
76 clkbuf_8_X_025:76 0.848455988
77 clkbuf_8_X_025:77 0.848455988
78 clkbuf_8_X_025:78 0.848455988
79 clkbuf_8_X_025:79 0.848455988
80 clkbuf_8_X_025:80 0.848455988
81 clkbuf_8_X_025:81 0.424227994
82 clkbuf_8_X_025:82 1.10299278
83 clkbuf_8_X_025:83 0.848455988
84 clkbuf_8_X_025:84 0.848455988
85 clkbuf_8_X_025:85 0.848455988
86 clkbuf_8_X_025:86 0.848455988
87 clkbuf_8_X_025:87 0.848455988
88 clkbuf_8_X_025:88 0.848455988
89 clkbuf_8_X_025:89 0.424227994
90 clkbuf_8_X_025:90 1.10299278
91 clkbuf_8_X_025:91 0.848455988
92 clkbuf_8_X_025:92 0.848455988
93 clkbuf_8_X_025:93 0.848455988
94 clkbuf_8_X_025:94 0.848455988
95 clkbuf_8_X_025:95 0.848455988
96 clkbuf_8_X_025:96 0.848455988
97 clkbuf_8_X_025:97 0.424227994
98 clkbuf_8_X_025:98 1.10299278
99 clkbuf_8_X_025:99 0.848455988
100 clkbuf_8_X_025:100 0.848455988
101 clkbuf_8_X_025:101 0.848455988
102 clkbuf_8_X_025:102 0.848455988
103 clkbuf_8_X_025:103 0.848455988
104 clkbuf_8_X_025:104 0.848455988
105 clkbuf_8_X_025:105 0.424227994
106 clkbuf_8_X_025:106 1.10299278
107 clkbuf_8_X_025:107 0.848455988
108 clkbuf_8_X_025:108 0.848455988
109 clkbuf_8_X_025:109 0.848455988
110 clkbuf_8_X_025:110 0.848455988
111 clkbuf_8_X_025:111 0.848455988
112 clkbuf_8_X_025:112 0.848455988
113 clkbuf_8_X_025:113 0.424227994
114 clkbuf_8_X_025:114 1.10299278
115 clkbuf_8_X_025:115 0.848455988
116 clkbuf_8_X_025:116 0.848455988
117 clkbuf_8_X_025:117 0.848455988
118 clkbuf_8_X_025:118 0.848455988
119 clkbuf_8_X_025:119 0.848455988
120 clkbuf_8_X_025:120 0.848455988
121 clkbuf_8_X_025:121 0.424227994
122 clkbuf_8_X_025:122 1.10299278
123 clkbuf_8_X_025:123 0.848455988
124 clkbuf_8_X_025:124 0.848455988
125 clkbuf_8_X_025:125 0.848455988
126 clkbuf_8_X_025:126 0.848455988
127 clkbuf_8_X_025:127 0.848455988
128 clkbuf_8_X_025:128 0.848455988
129 clkbuf_8_X_025:129 0.424227994
130 clkbuf_8_X_025:130 1.10299278
131 clkbuf_8_X_025:131 0.848455988
132 clkbuf_8_X_025:132 0.848455988
133 clkbuf_8_X_025:133 0.848455988
134 clkbuf_8_X_025:134 0.848455988
135 clkbuf_8_X_025:135 0.848455988
136 clkbuf_8_X_025:136 0.848455988
137 clkbuf_8_X_025:137 0.424227994
138 clkbuf_8_X_025:138 1.10299278
139 clkbuf_8_X_025:139 0.848455988
140 clkbuf_8_X_025:140 0.848455988
141 clkbuf_8_X_025:141 0.848455988
142 clkbuf_8_X_025:142 0.848455988
143 clkbuf_8_X_025:143 0.848455988
144 clkbuf_8_X_025:144 0.848455988
145 clkbuf_8_X_025:145 0.424227994
146 clkbuf_8_X_025:146 1.10299278
147 clkbuf_8_X_025:147 0.848455988
148 clkbuf_8_X_025:148 0.848455988
149 clkbuf_8_X_025:149 0.848455988
150 clkbuf_8_X_025:150 0.848455988
151 clkbuf_8_X_025:151 0.848455988
152 clkbuf_8_X_025:152 0.848455988
153 clkbuf_8_X_025:153 0.424227994
154 clkbuf_8_X_025:154 1.10299278
155 clkbuf_8_X_025:155 0.848455988
156 clkbuf_8_X_025:156 0.848455988
157 clkbuf_8_X_025:157 0.848455988
158 clkbuf_8_X_025:158 0.848455988
159 clkbuf_8_X_025:159 0.848455988
160 clkbuf_8_X_025:160 0.848455988
161 clkbuf_8_X_025:161 0.424227994
162 clkbuf_8_X_025:162 1.10299278
163 clkbuf_8_X_025:163 0.848455988
164 clkbuf_8_X_025:164 0.848455988
165 clkbuf_8_X_025:165 0.848455988
166 clkbuf_8_X_025:166 0.848455988
167 clkbuf_8_X_025:167 0.848455988
168 clkbuf_8_X_025:168 0.848455988
169 clkbuf_8_X_025:169 0.424227994
170 clkbuf_8_X_025:170 1.10299278
171 clkbuf_8_X_025:171 0.848455988
172 clkbuf_8_X_025:172 0.848455988
173 clkbuf_8_X_025:173 0.848455988
174 clkbuf_8_X_025:174 0.848455988
175 clkbuf_8_X_025:175 0.848455988
176 clkbuf_8_X_025:176 0.848455988
177 clkbuf_8_X_025:177 0.424227994
178 clkbuf_8_X_025:178 1.10299278
179 clkbuf_8_X_025:179 0.848455988
180 clkbuf_8_X_025:180 0.848455988
181 clkbuf_8_X_025:181 0.848455988
182 clkbuf_8_X_025:182 0.848455988
183 clkbuf_8_X_025:183 0.848455988
184 clkbuf_8_X_025:184 0.848455988
185 clkbuf_8_X_025:185 0.424227994
186 clkbuf_8_X_025:186 1.10299278
187 clkbuf_8_X_025:187 0.848455988
188 clkbuf_8_X_025:188 0.848455988
189 clkbuf_8_X_025:189 0.848455988
190 clkbuf_8_X_025:190 0.848455988
191 clkbuf_8_X_025:191 0.848455988
192 clkbuf_8_X_025:192 0.848455988
193 clkbuf_8_X_025:193 0.424227994
194 clkbuf_8_X_025:194 1.10299278
195 clkbuf_8_X_025:195 0.848455988
196 clkbuf_8_X_025:196 0.848455988
197 clkbuf_8_X_025:197 0.848455988
198 clkbuf_8_X_025:198 0.848455988
199 clkbuf_8_X_025:199 0.848455988
200 clkbuf_8_X_025:200 0.848455988
201 clkbuf_8_X_025:201 0.424227994
202 clkbuf_8_X_025:202 1.10299278
203 clkbuf_8_X_025:203 0.848455988
204 clkbuf_8_X_025:204 0.848455988
205 clkbuf_8_X_025:205 0.848455988
206 clkbuf_8_X_025:206 0.848455988
207 clkbuf_8_X_025:207 0.848455988
208 clkbuf_8_X_025:208 0.848455988
209 clkbuf_8_X_025:209 0.424227994
210 clkbuf_8_X_025:210 1.10299278
211 clkbuf_8_X_025:211 0.848455988
212 clkbuf_8_X_025:212 0.848455988
213 clkbuf_8_X_025:213 0.848455988
214 clkbuf_8_X_025:214 0.848455988
215 clkbuf_8_X_025:215 0.848455988
216 clkbuf_8_X_025:216 0.848455988
217 clkbuf_8_X_025:217 0.424227994
218 clkbuf_8_X_025:218 1.10299278
219 clkbuf_8_X_025:219 0.848455988
220 clkbuf_8_X_025:220 0.848455988
221 clkbuf_8_X_025:221 0.848455988
222 clkbuf_8_X_025:222 0.848455988
223 clkbuf_8_X_025:223 0.848455988
224 clkbuf_8_X_025:224 0.848455988
225 clkbuf_8_X_025:225 0.424227994
226 clkbuf_8_X_025:226 1.10299278
227 clkbuf_8_X_025:227 0.848455988
228 clkbuf_8_X_025:228 0.848455988
229 clkbuf_8_X_025:229 0.848455988
230 clkbuf_8_X_025:230 0.848455988
231 clkbuf_8_X_025:231 0.848455988
232 clkbuf_8_X_025:232 0.848455988
233 clkbuf_8_X_025:233 0.424227994
234 clkbuf_8_X_025:234 1.10299278
235 clkbuf_8_X_025:235 0.848455988
236 clkbuf_8_X_025:236 0.848455988
237 clkbuf_8_X_025:237 0.848455988
238 clkbuf_8_X_025:238 0.848455988
239 clkbuf_8_X_025:239 0.848455988
240 clkbuf_8_X_025:240 0.848455988
241 clkbuf_8_X_025:241 0.424227994
242 clkbuf_8_X_025:242 1.10299278
243 clkbuf_8_X_025:243 0.848455988
244 clkbuf_8_X_025:244 0.848455988
245 clkbuf_8_X_025:245 0.848455988
246 clkbuf_8_X_025:246 0.848455988
247 clkbuf_8_X_025:247 0.848455988
248 clkbuf_8_X_025:248 0.848455988
249 clkbuf_8_X_025:249 0.424227994
250 clkbuf_8_X_025:250 1.10299278
251 clkbuf_8_X_025:251 0.848455988
252 clkbuf_8_X_025:252 0.848455988
253 clkbuf_8_X_025:253 0.848455988
254 clkbuf_8_X_025:254 0.848455988
255 clkbuf_8_X_025:255 0.848455988
256 clkbuf_8_X_025:256 0.848455988
257 clkbuf_8_X_025:257 0.424227994
258 clkbuf_8_X_025:258 1.10299278
259 clkbuf_8_X_025:259 0.848455988
260 clkbuf_8_X_025:260 0.848455988
261 clkbuf_8_X_025:261 0.848455988
262 clkbuf_8_X_025:262 0.848455988
263 clkbuf_8_X_025:263 0.848455988
264 clkbuf_8_X_025:264 0.848455988
265 clkbuf_8_X_025:265 0.424227994
266 clkbuf_8_X_025:266 1.10299278
267 clkbuf_8_X_025:267 0.848455988
268 clkbuf_8_X_025:268 0.848455988
269 clkbuf_8_X_025:269 0.848455988
270 clkbuf_8_X_025:270 0.848455988
271 clkbuf_8_X_025:271 0.848455988
272 clkbuf_8_X_025:272 0.848455988
273 clkbuf_8_X_025:273 0.424227994
274 clkbuf_8_X_025:274 0.763610389
275 clkbuf_8_X_025:275 0.848455988
276 clkbuf_8_X_025:276 0.848455988
277 clkbuf_8_X_025:277 0.848455988
278 clkbuf_8_X_025:278 0.848455988
279 clkbuf_8_X_025:279 0.848455988
280 clkbuf_8_X_025:280 0.848455988
281 clkbuf_8_X_025:281 0.424227994
*RES
1 u0:X clkbuf_8_X_025:1 0
2 clkbuf_8_X_025:1 clkbuf_8_X_025:2 582.869438
3 clkbuf_8_X_025:2 clkbuf_8_X_025:3 728.586797
4 clkbuf_8_X_025:3 clkbuf_8_X_025:4 728.586797
5 clkbuf_8_X_025:4 clkbuf_8_X_025:5 728.586797
6 clkbuf_8_X_025:5 clkbuf_8_X_025:6 728.586797
7 clkbuf_8_X_025:6 clkbuf_8_X_025:7 728.586797
8 clkbuf_8_X_025:7 clkbuf_8_X_025:8 728.586797
9 clkbuf_8_X_025:8 clkbuf_8_X_025:9 728.586797
10 clkbuf_8_X_025:9 u1:A 0
11 clkbuf_8_X_025:2 clkbuf_8_X_025:10 582.869438
12 clkbuf_8_X_025:10 clkbuf_8_X_025:11 728.586797
13 clkbuf_8_X_025:11 clkbuf_8_X_025:12 728.586797
14 clkbuf_8_X_025:12 clkbuf_8_X_025:13 728.586797
15 clkbuf_8_X_025:13 clkbuf_8_X_025:14 728.586797
16 clkbuf_8_X_025:14 clkbuf_8_X_025:15 728.586797
17 clkbuf_8_X_025:15 clkbuf_8_X_025:16 728.586797
18 clkbuf_8_X_025:16 clkbuf_8_X_025:17 728.586797
19 clkbuf_8_X_025:17 u2:B 0
20 clkbuf_8_X_025:10 clkbuf_8_X_025:18 582.869438
21 clkbuf_8_X_025:18 clkbuf_8_X_025:19 728.586797
22 clkbuf_8_X_025:19 clkbuf_8_X_025:20 728.586797
23 clkbuf_8_X_025:20 clkbuf_8_X_025:21 728.586797
24 clkbuf_8_X_025:21 clkbuf_8_X_025:22 728.586797
25 clkbuf_8_X_025:22 clkbuf_8_X_025:23 728.586797
26 clkbuf_8_X_025:23 clkbuf_8_X_025:24 728.586797
27 clkbuf_8_X_025:24 clkbuf_8_X_025:25 728.586797
28 clkbuf_8_X_025:25 u3:A 0
29 clkbuf_8_X_025:18 clkbuf_8_X_025:26 582.869438
30 clkbuf_8_X_025:26 clkbuf_8_X_025:27 728.586797
31 clkbuf_8_X_025:27 clkbuf_8_X_025:28 728.586797
32 clkbuf_8_X_025:28 clkbuf_8_X_025:29 728.586797
33 clkbuf_8_X_025:29 clkbuf_8_X_025:30 728.586797
34 clkbuf_8_X_025:30 clkbuf_8_X_025:31 728.586797
35 clkbuf_8_X_025:31 clkbuf_8_X_025:32 728.586797
36 clkbuf_8_X_025:32 clkbuf_8_X_025:33 728.586797
37 clkbuf_8_X_025:33 u4:A 0
38 clkbuf_8_X_025:26 clkbuf_8_X_025:34 582.869438
39 clkbuf_8_X_025:34 clkbuf_8_X_025:35 728.586797
40 clkbuf_8_X_025:35 clkbuf_8_X_025:36 728.586797
41 clkbuf_8_X_025:36 clkbuf_8_X_025:37 728.586797
42 clkbuf_8_X_025:37 clkbuf_8_X_025:38 728.586797
43 clkbuf_8_X_025:38 clkbuf_8_X_025:39 728.586797
44 clkbuf_8_X_025:39 clkbuf_8_X_025:40 728.586797
45 clkbuf_8_X_025:40 clkbuf_8_X_025:41 728.586797
46 clkbuf_8_X_025:41 u5:B 0
47 clkbuf_8_X_025:34 clkbuf_8_X_025:42 582.869438
48 clkbuf_8_X_025:42 clkbuf_8_X_025:43 728.586797
49 clkbuf_8_X_025:43 clkbuf_8_X_025:44 728.586797
50 clkbuf_8_X_025:44 clkbuf_8_X_025:45 728.586797
51 clkbuf_8_X_025:45 clkbuf_8_X_025:46 728.586797
52 clkbuf_8_X_025:46 clkbuf_8_X_025:47 728.586797
53 clkbuf_8_X_025:47 clkbuf_8_X_025:48 728.586797
54 clkbuf_8_X_025:48 clkbuf_8_X_025:49 728.586797
55 clkbuf_8_X_025:49 u6:A 0
56 clkbuf_8_X_025:42 clkbuf_8_X_025:50 582.869438
57 clkbuf_8_X_025:50 clkbuf_8_X_025:51 728.586797
58 clkbuf_8_X_025:51 clkbuf_8_X_025:52 728.586797
59 clkbuf_8_X_025:52 clkbuf_8_X_025:53 728.586797
60 clkbuf_8_X_025:53 clkbuf_8_X_025:54 728.586797
61 clkbuf_8_X_025:54 clkbuf_8_X_025:55 728.586797
62 clkbuf_8_X_025:55 clkbuf_8_X_025:56 728.586797
63 clkbuf_8_X_025:56 clkbuf_8_X_025:57 728.586797
64 clkbuf_8_X_025:57 u7:A 0
65 clkbuf_8_X_025:50 clkbuf_8_X_025:58 582.869438
66 clkbuf_8_X_025:58 clkbuf_8_X_025:59 728.586797
67 clkbuf_8_X_025:59 clkbuf_8_X_025:60 728.586797
68 clkbuf_8_X_025:60 clkbuf_8_X_025:61 728.586797
69 clkbuf_8_X_025:61 clkbuf_8_X_025:62 728.586797
70 clkbuf_8_X_025:62 clkbuf_8_X_025:63 728.586797
71 clkbuf_8_X_025:63 clkbuf_8_X_025:64 728.586797
72 clkbuf_8_X_025:64 clkbuf_8_X_025:65 728.586797
73 clkbuf_8_X_025:65 u8:B 0
74 clkbuf_8_X_025:58 clkbuf_8_X_025:66 582.869438
75 clkbuf_8_X_025:66 clkbuf_8_X_025:67 728.586797
76 clkbuf_8_X_025:67 clkbuf_8_X_025:68 728.586797
77 clkbuf_8_X_025:68 clkbuf_8_X_025:69 728.586797
78 clkbuf_8_X_025:69 clkbuf_8_X_025:70 728.586797
79 clkbuf_8_X_025:70 clkbuf_8_X_025:71 728.586797
80 clkbuf_8_X_025:71 clkbuf_8_X_025:72 728.586797
81 clkbuf_8_X_025:72 clkbuf_8_X_025:73 728.586797
82 clkbuf_8_X_025:73 u9:A 0
83 clkbuf_8_X_025:66 clkbuf_8_X_025:74 582.869438
84 clkbuf_8_X_025:74 clkbuf_8_X_025:75 728.586797
85 clkbuf_8_X_025:75 clkbuf_8_X_025:76 728.586797
86 clkbuf_8_X_025:76 clkbuf_8_X_025:77 728.586797
87 clkbuf_8_X_025:77 clkbuf_8_X_025:78 728.586797
88 clkbuf_8_X_025:78 clkbuf_8_X_025:79 728.586797
89 clkbuf_8_X_025:79 clkbuf_8_X_025:80 728.586797
90 clkbuf_8_X_025:80 clkbuf_8_X_025:81 728.586797
91 clkbuf_8_X_025:81 u10:B 0
92 clkbuf_8_X_025:74 clkbuf_8_X_025:82 582.869438
93 clkbuf_8_X_025:82 clkbuf_8_X_025:83 728.586797
94 clkbuf_8_X_025:83 clkbuf_8_X_025:84 728.586797
95 clkbuf_8_X_025:84 clkbuf_8_X_025:85 728.586797
96 clkbuf_8_X_025:85 clkbuf_8_X_025:86 728.586797
97 clkbuf_8_X_025:86 clkbuf_8_X_025:87 728.586797
98 clkbuf_8_X_025:87 clkbuf_8_X_025:88 728.586797
99 clkbuf_8_X_025:88 clkbuf_8_X_025:89 728.586797
100 clkbuf_8_X_025:89 u11:B 0
101 clkbuf_8_X_025:82 clkbuf_8_X_025:90 582.869438
102 clkbuf_8_X_025:90 clkbuf_8_X_025:91 728.586797
103 clkbuf_8_X_025:91 clkbuf_8_X_025:92 728.586797
104 clkbuf_8_X_025:92 clkbuf_8_X_025:93 728.586797
105 clkbuf_8_X_025:93 clkbuf_8_X_025:94 728.586797
106 clkbuf_8_X_025:94 clkbuf_8_X_025:95 728.586797
107 clkbuf_8_X_025:95 clkbuf_8_X_025:96 728.586797
108 clkbuf_8_X_025:96 clkbuf_8_X_025:97 728.586797
109 clkbuf_8_X_025:97 u12:B 0
110 clkbuf_8_X_025:90 clkbuf_8_X_025:98 582.869438
111 clkbuf_8_X_025:98 clkbuf_8_X_025:99 728.586797
112 clkbuf_8_X_025:99 clkbuf_8_X_025:100 728.586797
113 clkbuf_8_X_025:100 clkbuf_8_X_025:101 728.586797
114 clkbuf_8_X_025:101 clkbuf_8_X_025:102 728.586797
115 clkbuf_8_X_025:102 clkbuf_8_X_025:103 728.586797
116 clkbuf_8_X_025:103 clkbuf_8_X_025:104 728.586797
117 clkbuf_8_X_025:104 clkbuf_8_X_025:105 728.586797
118 clkbuf_8_X_025:105 u13:A 0
119 clkbuf_8_X_025:98 clkbuf_8_X_025:106 582.869438
120 clkbuf_8_X_025:106 clkbuf_8_X_025:107 728.586797
121 clkbuf_8_X_025:107 clkbuf_8_X_025:108 728.586797
122 clkbuf_8_X_025:108 clkbuf_8_X_025:109 728.586797
123 clkbuf_8_X_025:109 clkbuf_8_X_025:110 728.586797
124 clkbuf_8_X_025:110 clkbuf_8_X_025:111 728.586797
125 clkbuf_8_X_025:111 clkbuf_8_X_025:112 728.586797
126 clkbuf_8_X_025:112 clkbuf_8_X_025:113 728.586797
127 clkbuf_8_X_025:113 u14:A 0
128 clkbuf_8_X_025:106 clkbuf_8_X_025:114 582.869438
129 clkbuf_8_X_025:114 clkbuf_8_X_025:115 728.586797
130 clkbuf_8_X_025:115 clkbuf_8_X_025:116 728.586797
131 clkbuf_8_X_025:116 clkbuf_8_X_025:117 728.586797
132 clkbuf_8_X_025:117 clkbuf_8_X_025:118 728.586797
133 clkbuf_8_X_025:118 clkbuf_8_X_025:119 728.586797
134 clkbuf_8_X_025:119 clkbuf_8_X_025:120 728.586797
135 clkbuf_8_X_025:120 clkbuf_8_X_025:121 728.586797
136 clkbuf_8_X_025:121 u15:B 0
137 clkbuf_8_X_025:114 clkbuf_8_X_025:122 582.869438
138 clkbuf_8_X_025:122 clkbuf_8_X_025:123 728.586797
139 clkbuf_8_X_025:123 clkbuf_8_X_025:124 728.586797
140 clkbuf_8_X_025:124 clkbuf_8_X_025:125 728.586797
141 clkbuf_8_X_025:125 clkbuf_8_X_025:126 728.586797
142 clkbuf_8_X_025:126 clkbuf_8_X_025:127 728.586797
143 clkbuf_8_X_025:127 clkbuf_8_X_025:128 728.586797
144 clkbuf_8_X_025:128 clkbuf_8_X_025:129 728.586797
145 clkbuf_8_X_025:129 u16:A 0
146 clkbuf_8_X_025:122 clkbuf_8_X_025:130 582.869438
147 clkbuf_8_X_025:130 clkbuf_8_X_025:131 728.586797
148 clkbuf_8_X_025:131 clkbuf_8_X_025:132 728.586797
149 clkbuf_8_X_025:132 clkbuf_8_X_025:133 728.586797
150 clkbuf_8_X_025:133 clkbuf_8_X_025:134 728.586797
151 clkbuf_8_X_025:134 clkbuf_8_X_025:135 728.586797
152 clkbuf_8_X_025:135 clkbuf_8_X_025:136 728.586797
153 clkbuf_8_X_025:136 clkbuf_8_X_025:137 728.586797
154 clkbuf_8_X_025:137 u17:B 0
155 clkbuf_8_X_025:130 clkbuf_8_X_025:138 582.869438
156 clkbuf_8_X_025:138 clkbuf_8_X_025:139 728.586797
157 clkbuf_8_X_025:139 clkbuf_8_X_025:140 728.586797
158 clkbuf_8_X_025:140 clkbuf_8_X_025:141 728.586797
159 clkbuf_8_X_025:141 clkbuf_8_X_025:142 728.586797
160 clkbuf_8_X_025:142 clkbuf_8_X_025:143 728.586797
161 clkbuf_8_X_025:143 clkbuf_8_X_025:144 728.586797
162 clkbuf_8_X_025:144 clkbuf_8_X_025:145 728.586797
163 clkbuf_8_X_025:145 u18:B 0
164 clkbuf_8_X_025:138 clkbuf_8_X_025:146 582.869438
165 clkbuf_8_X_025:146 clkbuf_8_X_025:147 728.586797
166 clkbuf_8_X_025:147 clkbuf_8_X_025:148 728.586797
167 clkbuf_8_X_025:148 clkbuf_8_X_025:149 728.586797
168 clkbuf_8_X_025:149 clkbuf_8_X_025:150 728.586797
169 clkbuf_8_X_025:150 clkbuf_8_X_025:151 728.586797
170 clkbuf_8_X_025:151 clkbuf_8_X_025:152 728.586797
171 clkbuf_8_X_025:152 clkbuf_8_X_025:153 728.586797
172 clkbuf_8_X_025:153 u19:B 0
173 clkbuf_8_X_025:146 clkbuf_8_X_025:154 582.869438
174 clkbuf_8_X_025:154 clkbuf_8_X_025:155 728.586797
175 clkbuf_8_X_025:155 clkbuf_8_X_025:156 728.586797
176 clkbuf_8_X_025:156 clkbuf_8_X_025:157 728.586797
177 clkbuf_8_X_025:157 clkbuf_8_X_025:158 728.586797
178 clkbuf_8_X_025:158 clkbuf_8_X_025:159 728.586797
179 clkbuf_8_X_025:159 clkbuf_8_X_025:160 728.586797
180 clkbuf_8_X_025:160 clkbuf_8_X_025:161 728.586797
181 clkbuf_8_X_025:161 u20:B 0
182 clkbuf_8_X_025:154 clkbuf_8_X_025:162 582.869438
183 clkbuf_8_X_025:162 clkbuf_8_X_025:163 728.586797
184 clkbuf_8_X_025:163 clkbuf_8_X_025:164 728.586797
185 clkbuf_8_X_025:164 clkbuf_8_X_025:165 728.586797
186 clkbuf_8_X_025:165 clkbuf_8_X_025:166 728.586797
187 clkbuf_8_X_025:166 clkbuf_8_X_025:167 728.586797
188 clkbuf_8_X_025:167 clkbuf_8_X_025:168 728.586797
189 clkbuf_8_X_025:168 clkbuf_8_X_025:169 728.586797
190 clkbuf_8_X_025:169 u21:B 0
191 clkbuf_8_X_025:162 clkbuf_8_X_025:170 582.869438
192 clkbuf_8_X_025:170 clkbuf_8_X_025:171 728.586797
193 clkbuf_8_X_025:171 clkbuf_8_X_025:172 728.586797
194 clkbuf_8_X_025:172 clkbuf_8_X_025:173 728.586797
195 clkbuf_8_X_025:173 clkbuf_8_X_025:174 728.586797
196 clkbuf_8_X_025:174 clkbuf_8_X_025:175 728.586797
197 clkbuf_8_X_025:175 clkbuf_8_X_025:176 728.586797
198 clkbuf_8_X_025:176 clkbuf_8_X_025:177 728.586797
199 clkbuf_8_X_025:177 u22:A 0
200 clkbuf_8_X_025:170 clkbuf_8_X_025:178 582.869438
201 clkbuf_8_X_025:178 clkbuf_8_X_025:179 728.586797
202 clkbuf_8_X_025:179 clkbuf_8_X_025:180 728.586797
203 clkbuf_8_X_025:180 clkbuf_8_X_025:181 728.586797
204 clkbuf_8_X_025:181 clkbuf_8_X_025:182 728.586797
205 clkbuf_8_X_025:182 clkbuf_8_X_025:183 728.586797
206 clkbuf_8_X_025:183 clkbuf_8_X_025:184 728.586797
207 clkbuf_8_X_025:184 clkbuf_8_X_025:185 728.586797
208 clkbuf_8_X_025:185 u23:B 0
209 clkbuf_8_X_025:178 clkbuf_8_X_025:186 582.869438
210 clkbuf_8_X_025:186 clkbuf_8_X_025:187 728.586797
211 clkbuf_8_X_025:187 clkbuf_8_X_025:188 728.586797
212 clkbuf_8_X_025:188 clkbuf_8_X_025:189 728.586797
213 clkbuf_8_X_025:189 clkbuf_8_X_025:190 728.586797
214 clkbuf_8_X_025:190 clkbuf_8_X_025:191 728.586797
215 clkbuf_8_X_025:191 clkbuf_8_X_025:192 728.586797
216 clkbuf_8_X_025:192 clkbuf_8_X_025:193 728.586797
217 clkbuf_8_X_025:193 u24:A 0
218 clkbuf_8_X_025:186 clkbuf_8_X_025:194 582.869438
219 clkbuf_8_X_025:194 clkbuf_8_X_025:195 728.586797
220 clkbuf_8_X_025:195 clkbuf_8_X_025:196 728.586797
221 clkbuf_8_X_025:196 clkbuf_8_X_025:197 728.586797
222 clkbuf_8_X_025:197 clkbuf_8_X_025:198 728.586797
223 clkbuf_8_X_025:198 clkbuf_8_X_025:199 728.586797
224 clkbuf_8_X_025:199 clkbuf_8_X_025:200 728.586797
225 clkbuf_8_X_025:200 clkbuf_8_X_025:201 728.586797
226 clkbuf_8_X_025:201 u25:B 0
227 clkbuf_8_X_025:194 clkbuf_8_X_025:202 582.869438
228 clkbuf_8_X_025:202 clkbuf_8_X_025:203 728.586797
229 clkbuf_8_X_025:203 clkbuf_8_X_025:204 728.586797
230 clkbuf_8_X_025:204 clkbuf_8_X_025:205 728.586797
231 clkbuf_8_X_025:205 clkbuf_8_X_025:206 728.586797
232 clkbuf_8_X_025:206 clkbuf_8_X_025:207 728.586797
233 clkbuf_8_X_025:207 clkbuf_8_X_025:208 728.586797
234 clkbuf_8_X_025:208 clkbuf_8_X_025:209 728.586797
235 clkbuf_8_X_025:209 u26:B 0
236 clkbuf_8_X_025:202 clkbuf_8_X_025:210 582.869438
237 clkbuf_8_X_025:210 clkbuf_8_X_025:211 728.586797
238 clkbuf_8_X_025:211 clkbuf_8_X_025:212 728.586797
239 clkbuf_8_X_025:212 clkbuf_8_X_025:213 728.586797
240 clkbuf_8_X_025:213 clkbuf_8_X_025:214 728.586797
241 clkbuf_8_X_025:214 clkbuf_8_X_025:215 728.586797
242 clkbuf_8_X_025:215 clkbuf_8_X_025:216 728.586797
243 clkbuf_8_X_025:216 clkbuf_8_X_025:217 728.586797
244 clkbuf_8_X_025:217 u27:A 0
245 clkbuf_8_X_025:210 clkbuf_8_X_025:218 582.869438
246 clkbuf_8_X_025:218 clkbuf_8_X_025:219 728.586797
247 clkbuf_8_X_025:219 clkbuf_8_X_025:220 728.586797
248 clkbuf_8_X_025:220 clkbuf_8_X_025:221 728.586797
249 clkbuf_8_X_025:221 clkbuf_8_X_025:222 728.586797
250 clkbuf_8_X_025:222 clkbuf_8_X_025:223 728.586797
251 clkbuf_8_X_025:223 clkbuf_8_X_025:224 728.586797
252 clkbuf_8_X_025:224 clkbuf_8_X_025:225 728.586797
253 clkbuf_8_X_025:225 u28:B 0
254 clkbuf_8_X_025:218 clkbuf_8_X_025:226 582.869438
255 clkbuf_8_X_025:226 clkbuf_8_X_025:227 728.586797
256 clkbuf_8_X_025:227 clkbuf_8_X_025:228 728.586797
257 clkbuf_8_X_025:228 clkbuf_8_X_025:229 728.586797
258 clkbuf_8_X_025:229 clkbuf_8_X_025:230 728.586797
259 clkbuf_8_X_025:230 clkbuf_8_X_025:231 728.586797
260 clkbuf_8_X_025:231 clkbuf_8_X_025:232 728.586797
261 clkbuf_8_X_025:232 clkbuf_8_X_025:233 728.586797
262 clkbuf_8_X_025:233 u29:A 0
263 clkbuf_8_X_025:226 clkbuf_8_X_025:234 582.869438
264 clkbuf_8_X_025:234 clkbuf_8_X_025:235 728.586797
265 clkbuf_8_X_025:235 clkbuf_8_X_025:236 728.586797
266 clkbuf_8_X_025:236 clkbuf_8_X_025:237 728.586797
267 clkbuf_8_X_025:237 clkbuf_8_X_025:238 728.586797
268 clkbuf_8_X_025:238 clkbuf_8_X_025:239 728.586797
269 clkbuf_8_X_025:239 clkbuf_8_X_025:240 728.586797
270 clkbuf_8_X_025:240 clkbuf_8_X_025:241 728.586797
271 clkbuf_8_X_025:241 u30:B 0
272 clkbuf_8_X_025:234 clkbuf_8_X_025:242 582.869438
273 clkbuf_8_X_025:242 clkbuf_8_X_025:243 728.586797
274 clkbuf_8_X_025:243 clkbuf_8_X_025:244 728.586797
275 clkbuf_8_X_025:244 clkbuf_8_X_025:245 728.586797
276 clkbuf_8_X_025:245 clkbuf_8_X_025:246 728.586797
277 clkbuf_8_X_025:246 clkbuf_8_X_025:247 728.586797
278 clkbuf_8_X_025:247 clkbuf_8_X_025:248 728.586797
279 clkbuf_8_X_025:248 clkbuf_8_X_025:249 728.586797
280 clkbuf_8_X_025:249 u31:B 0
281 clkbuf_8_X_025:242 clkbuf_8_X_025:250 582.869438
282 clkbuf_8_X_025:250 clkbuf_8_X_025:251 728.586797
283 clkbuf_8_X_025:251 clkbuf_8_X_025:252 728.586797
284 clkbuf_8_X_025:252 clkbuf_8_X_025:253 728.586797
285 clkbuf_8_X_025:253 clkbuf_8_X_025:254 728.586797
286 clkbuf_8_X_025:254 clkbuf_8_X_025:255 728.586797
287 clkbuf_8_X_025:255 clkbuf_8_X_025:256 728.586797
288 clkbuf_8_X_025:256 clkbuf_8_X_025:257 728.586797
289 clkbuf_8_X_025:257 u32:A 0
290 clkbuf_8_X_025:250 clkbuf_8_X_025:258 582.869438
291 clkbuf_8_X_025:258 clkbuf_8_X_025:259 728.586797
292 clkbuf_8_X_025:259 clkbuf_8_X_025:260 728.586797
293 clkbuf_8_X_025:260 clkbuf_8_X_025:261 728.586797
294 clkbuf_8_X_025:261 clkbuf_8_X_025:262 728.586797
295 clkbuf_8_X_025:262 clkbuf_8_X_025:263 728.586797
296 clkbuf_8_X_025:263 clkbuf_8_X_025:264 728.586797
297 clkbuf_8_X_025:264 clkbuf_8_X_025:265 728.586797
298 clkbuf_8_X_025:265 u33:A 0
299 clkbuf_8_X_025:258 clkbuf_8_X_025:266 582.869438
300 clkbuf_8_X_025:266 clkbuf_8_X_025:267 728.586797
301 clkbuf_8_X_025:267 clkbuf_8_X_025:268 728.586797
302 clkbuf_8_X_025:268 clkbuf_8_X_025:269 728.586797
303 clkbuf_8_X_025:269 clkbuf_8_X_025:270 728.586797
304 clkbuf_8_X_025:270 clkbuf_8_X_025:271 728.586797
305 clkbuf_8_X_025:271 clkbuf_8_X_025:272 728.586797
306 clkbuf_8_X_025:272 clkbuf_8_X_025:273 728.586797
307 clkbuf_8_X_025:273 u34:A 0
308 clkbuf_8_X_025:266 clkbuf_8_X_025:274 582.869438
309 clkbuf_8_X_025:274 clkbuf_8_X_025:275 728.586797
310 clkbuf_8_X_025:275 clkbuf_8_X_025:276 728.586797
311 clkbuf_8_X_025:276 clkbuf_8_X_025:277 728.586797
312 clkbuf_8_X_025:277 clkbuf_8_X_025:278 728.586797
313 clkbuf_8_X_025:278 clkbuf_8_X_025:279 728.586797
314 clkbuf_8_X_025:279 clkbuf_8_X_025:280 728.586797
315 clkbuf_8_X_025:280 clkbuf_8_X_025:281 728.586797
316 clkbuf_8_X_025:281 u35:B 0
*END
