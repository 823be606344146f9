// Written by abceff nets -seed 1
// Case net clkbuf_8_X_021: clkbuf_8 X driving a htree of fanout 35 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_021"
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

*D_NET clkbuf_8_X_021 399.30722
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand3_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:C I *D sky130_fd_sc_hd__nand3_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:C I *D sky130_fd_sc_hd__nand3_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__nand2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__xnor2_1
*I u32:B I *D sky130_fd_sc_hd__xnor2_1
*I u33:A I *D sky130_fd_sc_hd__xnor2_1
*I u34:A I *D sky130_fd_sc_hd__nand2_1
*I u35:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_021:1 0.422994936
2 clkbuf_8_X_021:2 0.845989873
3 clkbuf_8_X_021:3 0.845989873
4 clkbuf_8_X_021:4 0.845989873
5 clkbuf_8_X_021:5 0.845989873
6 clkbuf_8_X_021:6 0.845989873
7 clkbuf_8_X_021:7 0.845989873
8 clkbuf_8_X_021:8 0.845989873
9 clkbuf_8_X_021:9 0.845989873
10 clkbuf_8_X_021:10 0.845989873
11 clkbuf_8_X_021:11 0.845989873
12 clkbuf_8_X_021:12 0.845989873
13 clkbuf_8_X_021:13 0.845989873
14 clkbuf_8_X_021:14 0.845989873
15 clkbuf_8_X_021:15 0.845989873
16 clkbuf_8_X_021:16 0.845989873
17 clkbuf_8_X_021:17 0.845989873
18 clkbuf_8_X_021:18 0.845989873
19 clkbuf_8_X_021:19 0.845989873
20 clkbuf_8_X_021:20 0.845989873
21 clkbuf_8_X_021:21 0.845989873
22 clkbuf_8_X_021:22 0.845989873
23 clkbuf_8_X_021:23 0.845989873
24 clkbuf_8_X_021:24 0.845989873
25 clkbuf_8_X_021:25 0.845989873
26 clkbuf_8_X_021:26 0.845989873
27 clkbuf_8_X_021:27 0.845989873
28 clkbuf_8_X_021:28 0.845989873
29 clkbuf_8_X_021:29 0.845989873
30 clkbuf_8_X_021:30 0.845989873
31 clkbuf_8_X_021:31 0.845989873
32 clkbuf_8_X_021:32 0.845989873
33 clkbuf_8_X_021:33 1.26898481
34 clkbuf_8_X_021:34 0.845989873
35 clkbuf_8_X_021:35 0.845989873
36 clkbuf_8_X_021:36 0.845989873
37 clkbuf_8_X_021:37 0.845989873
38 clkbuf_8_X_021:38 0.845989873
39 clkbuf_8_X_021:39 0.845989873
40 clkbuf_8_X_021:40 0.845989873
41 clkbuf_8_X_021:41 0.845989873
42 clkbuf_8_X_021:42 0.845989873
43 clkbuf_8_X_021:43 0.845989873
44 clkbuf_8_X_021:44 0.845989873
45 clkbuf_8_X_021:45 0.845989873
46 clkbuf_8_X_021:46 0.845989873
47 clkbuf_8_X_021:47 0.845989873
48 clkbuf_8_X_021:48 0.845989873
49 clkbuf_8_X_021:49 1.26898481
50 clkbuf_8_X_021:50 0.845989873
51 clkbuf_8_X_021:51 0.845989873
52 clkbuf_8_X_021:52 0.845989873
53 clkbuf_8_X_021:53 0.845989873
54 clkbuf_8_X_021:54 0.845989873
55 clkbuf_8_X_021:55 0.845989873
56 clkbuf_8_X_021:56 0.845989873
57 clkbuf_8_X_021:57 0.845989873
58 clkbuf_8_X_021:58 0.845989873
59 clkbuf_8_X_021:59 0.845989873
60 clkbuf_8_X_021:60 0.845989873
61 clkbuf_8_X_021:61 0.845989873
62 clkbuf_8_X_021:62 0.845989873
63 clkbuf_8_X_021:63 0.845989873
64 clkbuf_8_X_021:64 0.845989873
65 clkbuf_8_X_021:65 1.26898481
66 clkbuf_8_X_021:66 0.845989873
67 clkbuf_8_X_021:67 0.845989873
68 clkbuf_8_X_021:68 0.845989873
69 clkbuf_8_X_021:69 0.845989873
70 clkbuf_8_X_021:70 0.845989873
71 clkbuf_8_X_021:71 0.845989873
72 clkbuf_8_X_021:72 0.845989873
73 clkbuf_8_X_021:73 1.26898481
74 clkbuf_8_X_021:74 0.845989873
75 clkbuf_8_X_021:75 0.845989873
76 clkbuf_8_X_021:76 0.845989873
77 clkbuf_8_X_021:77 0.845989873
78 clkbuf_8_X_021:78 0.845989873
79 clkbuf_8_X_021:79 0.845989873
80 clkbuf_8_X_021:80 0.845989873
81 clkbuf_8_X_021:81 1.26898481
82 clkbuf_8_X_021:82 0.845989873
83 clkbuf_8_X_021:83 0.845989873
84 clkbuf_8_X_021:84 0.845989873
85 clkbuf_8_X_021:85 1.26898481
86 clkbuf_8_X_021:86 0.845989873
87 clkbuf_8_X_021:87 0.845989873
88 clkbuf_8_X_021:88 0.845989873
89 clkbuf_8_X_021:89 0.422994936
90 clkbuf_8_X_021:90 0.845989873
91 clkbuf_8_X_021:91 0.845989873
92 clkbuf_8_X_021:92 0.845989873
93 clkbuf_8_X_021:93 0.422994936
94 clkbuf_8_X_021:94 0.845989873
95 clkbuf_8_X_021:95 0.845989873
96 clkbuf_8_X_021:96 0.845989873
97 clkbuf_8_X_021:97 0.422994936
98 clkbuf_8_X_021:98 0.845989873
99 clkbuf_8_X_021:99 0.845989873
100 clkbuf_8_X_021:100 0.845989873
101 clkbuf_8_X_021:101 0.845989873
102 clkbuf_8_X_021:102 0.845989873
103 clkbuf_8_X_021:103 0.845989873
104 clkbuf_8_X_021:104 0.845989873
105 clkbuf_8_X_021:105 1.26898481
106 clkbuf_8_X_021:106 0.845989873
107 clkbuf_8_X_021:107 0.845989873
108 clkbuf_8_X_021:108 0.845989873
109 clkbuf_8_X_021:109 0.422994936
110 clkbuf_8_X_021:110 0.845989873
111 clkbuf_8_X_021:111 0.845989873
112 clkbuf_8_X_021:112 0.845989873
113 clkbuf_8_X_021:113 0.422994936
114 clkbuf_8_X_021:114 0.845989873
115 clkbuf_8_X_021:115 0.845989873
116 clkbuf_8_X_021:116 0.845989873
117 clkbuf_8_X_021:117 0.845989873
118 clkbuf_8_X_021:118 0.845989873
119 clkbuf_8_X_021:119 0.845989873
120 clkbuf_8_X_021:120 0.845989873
121 clkbuf_8_X_021:121 1.26898481
122 clkbuf_8_X_021:122 0.845989873
123 clkbuf_8_X_021:123 0.845989873
124 clkbuf_8_X_021:124 0.845989873
125 clkbuf_8_X_021:125 0.845989873
126 clkbuf_8_X_021:126 0.845989873
127 clkbuf_8_X_021:127 0.845989873
128 clkbuf_8_X_021:128 0.845989873
129 clkbuf_8_X_021:129 1.26898481
130 clkbuf_8_X_021:130 0.845989873
131 clkbuf_8_X_021:131 0.845989873
132 clkbuf_8_X_021:132 0.845989873
133 clkbuf_8_X_021:133 0.422994936
134 clkbuf_8_X_021:134 0.845989873
135 clkbuf_8_X_021:135 0.845989873
136 clkbuf_8_X_021:136 0.845989873
137 clkbuf_8_X_021:137 0.422994936
138 clkbuf_8_X_021:138 0.845989873
139 clkbuf_8_X_021:139 0.845989873
140 clkbuf_8_X_021:140 0.845989873
141 clkbuf_8_X_021:141 0.845989873
142 clkbuf_8_X_021:142 0.845989873
143 clkbuf_8_X_021:143 0.845989873
144 clkbuf_8_X_021:144 0.845989873
145 clkbuf_8_X_021:145 1.26898481
146 clkbuf_8_X_021:146 0.845989873
147 clkbuf_8_X_021:147 0.845989873
148 clkbuf_8_X_021:148 0.845989873
149 clkbuf_8_X_021:149 0.422994936
150 clkbuf_8_X_021:150 0.845989873
151 clkbuf_8_X_021:151 0.845989873
152 clkbuf_8_X_021:152 0.845989873
153 clkbuf_8_X_021:153 0.422994936
154 clkbuf_8_X_021:154 0.845989873
155 clkbuf_8_X_021:155 0.845989873
156 clkbuf_8_X_021:156 0.845989873
157 clkbuf_8_X_021:157 0.845989873
158 clkbuf_8_X_021:158 0.845989873
159 clkbuf_8_X_021:159 0.845989873
160 clkbuf_8_X_021:160 0.845989873
161 clkbuf_8_X_021:161 0.845989873
162 clkbuf_8_X_021:162 0.845989873
163 clkbuf_8_X_021:163 0.845989873
164 clkbuf_8_X_021:164 0.845989873
165 clkbuf_8_X_021:165 0.845989873
166 clkbuf_8_X_021:166 0.845989873
167 clkbuf_8_X_021:167 0.845989873
168 clkbuf_8_X_021:168 0.845989873
169 clkbuf_8_X_021:169 1.26898481
170 clkbuf_8_X_021:170 0.845989873
171 clkbuf_8_X_021:171 0.845989873
172 clkbuf_8_X_021:172 0.845989873
173 clkbuf_8_X_021:173 0.845989873
174 clkbuf_8_X_021:174 0.845989873
175 clkbuf_8_X_021:175 0.845989873
176 clkbuf_8_X_021:176 0.845989873
177 clkbuf_8_X_021:177 1.26898481
178 clkbuf_8_X_021:178 0.845989873
179 clkbuf_8_X_021:179 0.845989873
180 clkbuf_8_X_021:180 0.845989873
181 clkbuf_8_X_021:181 0.845989873
182 clkbuf_8_X_021:182 0.845989873
183 clkbuf_8_X_021:183 0.845989873
184 clkbuf_8_X_021:184 0.845989873
185 clkbuf_8_X_021:185 1.26898481
186 clkbuf_8_X_021:186 0.845989873
187 clkbuf_8_X_021:187 0.845989873
188 clkbuf_8_X_021:188 0.845989873
189 clkbuf_8_X_021:189 1.26898481
190 clkbuf_8_X_021:190 0.845989873
191 clkbuf_8_X_021:191 0.845989873
192 clkbuf_8_X_021:192 0.845989873
193 clkbuf_8_X_021:193 0.422994936
194 clkbuf_8_X_021:194 0.845989873
195 clkbuf_8_X_021:195 0.845989873
196 clkbuf_8_X_021:196 0.845989873
197 clkbuf_8_X_021:197 0.422994936
198 clkbuf_8_X_021:198 0.845989873
199 clkbuf_8_X_021:199 0.845989873
200 clkbuf_8_X_021:200 0.845989873
201 clkbuf_8_X_021:201 0.422994936
202 clkbuf_8_X_021:202 0.845989873
203 clkbuf_8_X_021:203 0.845989873
204 clkbuf_8_X_021:204 0.845989873
205 clkbuf_8_X_021:205 0.845989873
206 clkbuf_8_X_021:206 0.845989873
207 clkbuf_8_X_021:207 0.845989873
208 clkbuf_8_X_021:208 0.845989873
209 clkbuf_8_X_021:209 1.26898481
210 clkbuf_8_X_021:210 0.845989873
211 clkbuf_8_X_021:211 0.845989873
212 clkbuf_8_X_021:212 0.845989873
213 clkbuf_8_X_021:213 0.422994936
214 clkbuf_8_X_021:214 0.845989873
215 clkbuf_8_X_021:215 0.845989873
216 clkbuf_8_X_021:216 0.845989873
217 clkbuf_8_X_021:217 0.422994936
218 clkbuf_8_X_021:218 0.845989873
219 clkbuf_8_X_021:219 0.845989873
220 clkbuf_8_X_021:220 0.845989873
221 clkbuf_8_X_021:221 0.845989873
222 clkbuf_8_X_021:222 0.845989873
223 clkbuf_8_X_021:223 0.845989873
224 clkbuf_8_X_021:224 0.845989873
225 clkbuf_8_X_021:225 1.26898481
226 clkbuf_8_X_021:226 0.845989873
227 clkbuf_8_X_021:227 0.845989873
228 clkbuf_8_X_021:228 0.845989873
229 clkbuf_8_X_021:229 0.845989873
230 clkbuf_8_X_021:230 0.845989873
231 clkbuf_8_X_021:231 0.845989873
232 clkbuf_8_X_021:232 0.845989873
233 clkbuf_8_X_021:233 1.26898481
234 clkbuf_8_X_021:234 0.845989873
235 clkbuf_8_X_021:235 0.845989873
236 clkbuf_8_X_021:236 0.845989873
237 clkbuf_8_X_021:237 0.422994936
238 clkbuf_8_X_021:238 0.845989873
239 clkbuf_8_X_021:239 0.845989873
240 clkbuf_8_X_021:240 0.845989873
241 clkbuf_8_X_021:241 0.422994936
242 clkbuf_8_X_021:242 0.845989873
243 clkbuf_8_X_021:243 0.845989873
244 clkbuf_8_X_021:244 0.845989873
245 clkbuf_8_X_021:245 0.845989873
246 clkbuf_8_X_021:246 0.845989873
247 clkbuf_8_X_021:247 0.845989873
248 clkbuf_8_X_021:248 0.845989873
249 clkbuf_8_X_021:249 1.26898481
250 clkbuf_8_X_021:250 0.845989873
251 clkbuf_8_X_021:251 0.845989873
252 clkbuf_8_X_021:252 0.845989873
253 clkbuf_8_X_021:253 0.422994936
254 clkbuf_8_X_021:254 0.845989873
255 clkbuf_8_X_021:255 0.845989873
256 clkbuf_8_X_021:256 0.845989873
257 clkbuf_8_X_021:257 0.422994936
258 clkbuf_8_X_021:258 0.845989873
259 clkbuf_8_X_021:259 0.845989873
260 clkbuf_8_X_021:260 0.845989873
261 clkbuf_8_X_021:261 0.845989873
262 clkbuf_8_X_021:262 0.845989873
263 clkbuf_8_X_021:263 0.845989873
264 clkbuf_8_X_021:264 0.845989873
265 clkbuf_8_X_021:265 0.845989873
266 clkbuf_8_X_021:266 0.845989873
267 clkbuf_8_X_021:267 0.845989873
268 clkbuf_8_X_021:268 0.845989873
269 clkbuf_8_X_021:269 0.845989873
270 clkbuf_8_X_021:270 0.845989873
271 clkbuf_8_X_021:271 0.845989873
272 clkbuf_8_X_021:272 0.845989873
273 clkbuf_8_X_021:273 1.26898481
274 clkbuf_8_X_021:274 0.845989873
275 clkbuf_8_X_021:275 0.845989873
276 clkbuf_8_X_021:276 0.845989873
277 clkbuf_8_X_021:277 0.845989873
278 clkbuf_8_X_021:278 0.845989873
279 clkbuf_8_X_021:279 0.845989873
280 clkbuf_8_X_021:280 0.845989873
281 clkbuf_8_X_021:281 0.845989873
282 clkbuf_8_X_021:282 0.845989873
283 clkbuf_8_X_021:283 0.845989873
284 clkbuf_8_X_021:284 0.845989873
285 clkbuf_8_X_021:285 0.845989873
286 clkbuf_8_X_021:286 0.845989873
287 clkbuf_8_X_021:287 0.845989873
288 clkbuf_8_X_021:288 0.845989873
289 clkbuf_8_X_021:289 1.26898481
290 clkbuf_8_X_021:290 0.845989873
291 clkbuf_8_X_021:291 0.845989873
292 clkbuf_8_X_021:292 0.845989873
293 clkbuf_8_X_021:293 0.845989873
294 clkbuf_8_X_021:294 0.845989873
295 clkbuf_8_X_021:295 0.845989873
296 clkbuf_8_X_021:296 0.845989873
297 clkbuf_8_X_021:297 1.26898481
298 clkbuf_8_X_021:298 0.845989873
299 clkbuf_8_X_021:299 0.845989873
300 clkbuf_8_X_021:300 0.845989873
301 clkbuf_8_X_021:301 0.845989873
302 clkbuf_8_X_021:302 0.845989873
303 clkbuf_8_X_021:303 0.845989873
304 clkbuf_8_X_021:304 0.845989873
305 clkbuf_8_X_021:305 1.26898481
306 clkbuf_8_X_021:306 0.845989873
307 clkbuf_8_X_021:307 0.845989873
308 clkbuf_8_X_021:308 0.845989873
309 clkbuf_8_X_021:309 1.26898481
310 clkbuf_8_X_021:310 0.845989873
311 clkbuf_8_X_021:311 0.845989873
312 clkbuf_8_X_021:312 0.845989873
313 clkbuf_8_X_021:313 0.422994936
314 clkbuf_8_X_021:314 0.845989873
315 clkbuf_8_X_021:315 0.845989873
316 clkbuf_8_X_021:316 0.845989873
317 clkbuf_8_X_021:317 0.422994936
318 clkbuf_8_X_021:318 0.845989873
319 clkbuf_8_X_021:319 0.845989873
320 clkbuf_8_X_021:320 0.845989873
321 clkbuf_8_X_021:321 0.422994936
322 clkbuf_8_X_021:322 0.845989873
323 clkbuf_8_X_021:323 0.845989873
324 clkbuf_8_X_021:324 0.845989873
325 clkbuf_8_X_021:325 0.845989873
326 clkbuf_8_X_021:326 0.845989873
327 clkbuf_8_X_021:327 0.845989873
328 clkbuf_8_X_021:328 0.845989873
329 clkbuf_8_X_021:329 1.26898481
330 clkbuf_8_X_021:330 0.845989873
331 clkbuf_8_X_021:331 0.845989873
332 clkbuf_8_X_021:332 0.845989873
333 clkbuf_8_X_021:333 0.422994936
334 clkbuf_8_X_021:334 0.845989873
335 clkbuf_8_X_021:335 0.845989873
336 clkbuf_8_X_021:336 0.845989873
337 clkbuf_8_X_021:337 0.422994936
338 clkbuf_8_X_021:338 0.845989873
339 clkbuf_8_X_021:339 0.845989873
340 clkbuf_8_X_021:340 0.845989873
341 clkbuf_8_X_021:341 0.845989873
342 clkbuf_8_X_021:342 0.845989873
343 clkbuf_8_X_021:343 0.845989873
344 clkbuf_8_X_021:344 0.845989873
345 clkbuf_8_X_021:345 1.26898481
346 clkbuf_8_X_021:346 0.845989873
347 clkbuf_8_X_021:347 0.845989873
348 clkbuf_8_X_021:348 0.845989873
349 clkbuf_8_X_021:349 0.845989873
350 clkbuf_8_X_021:350 0.845989873
351 clkbuf_8_X_021:351 0.845989873
352 clkbuf_8_X_021:352 0.845989873
353 clkbuf_8_X_021:353 1.26898481
354 clkbuf_8_X_021:354 0.845989873
355 clkbuf_8_X_021:355 0.845989873
356 clkbuf_8_X_021:356 0.845989873
357 clkbuf_8_X_021:357 0.422994936
358 clkbuf_8_X_021:358 0.845989873
359 clkbuf_8_X_021:359 0.845989873
360 clkbuf_8_X_021:360 0.845989873
361 clkbuf_8_X_021:361 0.422994936
362 clkbuf_8_X_021:362 0.845989873
363 clkbuf_8_X_021:363 0.845989873
364 clkbuf_8_X_021:364 0.845989873
365 clkbuf_8_X_021:365 0.845989873
366 clkbuf_8_X_021:366 0.845989873
367 clkbuf_8_X_021:367 0.845989873
368 clkbuf_8_X_021:368 0.845989873
369 clkbuf_8_X_021:369 1.26898481
370 clkbuf_8_X_021:370 0.845989873
371 clkbuf_8_X_021:371 0.845989873
372 clkbuf_8_X_021:372 0.845989873
373 clkbuf_8_X_021:373 0.422994936
374 clkbuf_8_X_021:374 0.845989873
375 clkbuf_8_X_021:375 0.845989873
376 clkbuf_8_X_021:376 0.845989873
377 clkbuf_8_X_021:377 0.422994936
378 clkbuf_8_X_021:378 0.845989873
379 clkbuf_8_X_021:379 0.845989873
380 clkbuf_8_X_021:380 0.845989873
381 clkbuf_8_X_021:381 0.845989873
382 clkbuf_8_X_021:382 0.845989873
383 clkbuf_8_X_021:383 0.845989873
384 clkbuf_8_X_021:384 0.845989873
385 clkbuf_8_X_021:385 0.845989873
386 clkbuf_8_X_021:386 0.845989873
387 clkbuf_8_X_021:387 0.845989873
388 clkbuf_8_X_021:388 0.845989873
389 clkbuf_8_X_021:389 0.845989873
390 clkbuf_8_X_021:390 0.845989873
391 clkbuf_8_X_021:391 0.845989873
392 clkbuf_8_X_021:392 0.845989873
393 clkbuf_8_X_021:393 1.26898481
394 clkbuf_8_X_021:394 0.845989873
395 clkbuf_8_X_021:395 0.845989873
396 clkbuf_8_X_021:396 0.845989873
397 clkbuf_8_X_021:397 0.845989873
398 clkbuf_8_X_021:398 0.845989873
399 clkbuf_8_X_021:399 0.845989873
400 clkbuf_8_X_021:400 0.845989873
401 clkbuf_8_X_021:401 1.26898481
402 clkbuf_8_X_021:402 0.845989873
403 clkbuf_8_X_021:403 0.845989873
404 clkbuf_8_X_021:404 0.845989873
405 clkbuf_8_X_021:405 0.845989873
406 clkbuf_8_X_021:406 0.845989873
407 clkbuf_8_X_021:407 0.845989873
408 clkbuf_8_X_021:408 0.845989873
409 clkbuf_8_X_021:409 1.26898481
410 clkbuf_8_X_021:410 0.845989873
411 clkbuf_8_X_021:411 0.845989873
412 clkbuf_8_X_021:412 0.845989873
413 clkbuf_8_X_021:413 0.422994936
414 clkbuf_8_X_021:414 0.845989873
415 clkbuf_8_X_021:415 0.845989873
416 clkbuf_8_X_021:416 0.845989873
417 clkbuf_8_X_021:417 0.422994936
418 clkbuf_8_X_021:418 0.845989873
419 clkbuf_8_X_021:419 0.845989873
420 clkbuf_8_X_021:420 0.845989873
421 clkbuf_8_X_021:421 0.845989873
422 clkbuf_8_X_021:422 0.845989873
423 clkbuf_8_X_021:423 0.845989873
424 clkbuf_8_X_021:424 0.845989873
425 clkbuf_8_X_021:425 1.26898481
426 clkbuf_8_X_021:426 0.845989873
427 clkbuf_8_X_021:427 0.845989873
428 clkbuf_8_X_021:428 0.845989873
429 clkbuf_8_X_021:429 0.422994936
430 clkbuf_8_X_021:430 0.845989873
431 clkbuf_8_X_021:431 0.845989873
432 clkbuf_8_X_021:432 0.845989873
433 clkbuf_8_X_021:433 0.422994936
434 clkbuf_8_X_021:434 0.845989873
435 clkbuf_8_X_021:435 0.845989873
436 clkbuf_8_X_021:436 0.845989873
437 clkbuf_8_X_021:437 0.845989873
438 clkbuf_8_X_021:438 0.845989873
439 clkbuf_8_X_021:439 0.845989873
440 clkbuf_8_X_021:440 0.845989873
441 clkbuf_8_X_021:441 1.26898481
442 clkbuf_8_X_021:442 0.845989873
443 clkbuf_8_X_021:443 0.845989873
444 clkbuf_8_X_021:444 0.845989873
445 clkbuf_8_X_021:445 0.845989873
446 clkbuf_8_X_021:446 0.845989873
447 clkbuf_8_X_021:447 0.845989873
448 clkbuf_8_X_021:448 0.845989873
449 clkbuf_8_X_021:449 1.26898481
450 clkbuf_8_X_021:450 0.845989873
451 clkbuf_8_X_021:451 0.845989873
452 clkbuf_8_X_021:452 0.845989873
453 clkbuf_8_X_021:453 0.422994936
454 clkbuf_8_X_021:454 0.845989873
455 clkbuf_8_X_021:455 0.845989873
456 clkbuf_8_X_021:456 0.845989873
457 clkbuf_8_X_021:457 0.422994936
458 clkbuf_8_X_021:458 0.845989873
459 clkbuf_8_X_021:459 0.845989873
460 clkbuf_8_X_021:460 0.845989873
461 clkbuf_8_X_021:461 0.845989873
462 clkbuf_8_X_021:462 0.845989873
463 clkbuf_8_X_021:463 0.845989873
464 clkbuf_8_X_021:464 0.845989873
465 clkbuf_8_X_021:465 1.26898481
466 clkbuf_8_X_021:466 0.845989873
467 clkbuf_8_X_021:467 0.845989873
468 clkbuf_8_X_021:468 0.845989873
469 clkbuf_8_X_021:469 0.422994936
470 clkbuf_8_X_021:470 0.845989873
471 clkbuf_8_X_021:471 0.845989873
472 clkbuf_8_X_021:472 0.845989873
473 clkbuf_8_X_021:473 0.422994936
*RES
1 u0:X clkbuf_8_X_021:1 0
2 clkbuf_8_X_021:1 clkbuf_8_X_021:2 8.91340069
3 clkbuf_8_X_021:2 clkbuf_8_X_021:3 8.91340069
4 clkbuf_8_X_021:3 clkbuf_8_X_021:4 8.91340069
5 clkbuf_8_X_021:4 clkbuf_8_X_021:5 8.91340069
6 clkbuf_8_X_021:5 clkbuf_8_X_021:6 8.91340069
7 clkbuf_8_X_021:6 clkbuf_8_X_021:7 8.91340069
8 clkbuf_8_X_021:7 clkbuf_8_X_021:8 8.91340069
9 clkbuf_8_X_021:8 clkbuf_8_X_021:9 8.91340069
10 clkbuf_8_X_021:9 clkbuf_8_X_021:10 8.91340069
11 clkbuf_8_X_021:10 clkbuf_8_X_021:11 8.91340069
12 clkbuf_8_X_021:11 clkbuf_8_X_021:12 8.91340069
13 clkbuf_8_X_021:12 clkbuf_8_X_021:13 8.91340069
14 clkbuf_8_X_021:13 clkbuf_8_X_021:14 8.91340069
15 clkbuf_8_X_021:14 clkbuf_8_X_021:15 8.91340069
16 clkbuf_8_X_021:15 clkbuf_8_X_021:16 8.91340069
17 clkbuf_8_X_021:16 clkbuf_8_X_021:17 8.91340069
18 clkbuf_8_X_021:17 clkbuf_8_X_021:18 8.91340069
19 clkbuf_8_X_021:18 clkbuf_8_X_021:19 8.91340069
20 clkbuf_8_X_021:19 clkbuf_8_X_021:20 8.91340069
21 clkbuf_8_X_021:20 clkbuf_8_X_021:21 8.91340069
22 clkbuf_8_X_021:21 clkbuf_8_X_021:22 8.91340069
23 clkbuf_8_X_021:22 clkbuf_8_X_021:23 8.91340069
24 clkbuf_8_X_021:23 clkbuf_8_X_021:24 8.91340069
25 clkbuf_8_X_021:24 clkbuf_8_X_021:25 8.91340069
26 clkbuf_8_X_021:25 clkbuf_8_X_021:26 8.91340069
27 clkbuf_8_X_021:26 clkbuf_8_X_021:27 8.91340069
28 clkbuf_8_X_021:27 clkbuf_8_X_021:28 8.91340069
29 clkbuf_8_X_021:28 clkbuf_8_X_021:29 8.91340069
30 clkbuf_8_X_021:29 clkbuf_8_X_021:30 8.91340069
31 clkbuf_8_X_021:30 clkbuf_8_X_021:31 8.91340069
32 clkbuf_8_X_021:31 clkbuf_8_X_021:32 8.91340069
33 clkbuf_8_X_021:32 clkbuf_8_X_021:33 8.91340069
34 clkbuf_8_X_021:33 clkbuf_8_X_021:34 8.91340069
35 clkbuf_8_X_021:34 clkbuf_8_X_021:35 8.91340069
36 clkbuf_8_X_021:35 clkbuf_8_X_021:36 8.91340069
37 clkbuf_8_X_021:36 clkbuf_8_X_021:37 8.91340069
38 clkbuf_8_X_021:37 clkbuf_8_X_021:38 8.91340069
39 clkbuf_8_X_021:38 clkbuf_8_X_021:39 8.91340069
40 clkbuf_8_X_021:39 clkbuf_8_X_021:40 8.91340069
41 clkbuf_8_X_021:40 clkbuf_8_X_021:41 8.91340069
42 clkbuf_8_X_021:41 clkbuf_8_X_021:42 8.91340069
43 clkbuf_8_X_021:42 clkbuf_8_X_021:43 8.91340069
44 clkbuf_8_X_021:43 clkbuf_8_X_021:44 8.91340069
45 clkbuf_8_X_021:44 clkbuf_8_X_021:45 8.91340069
46 clkbuf_8_X_021:45 clkbuf_8_X_021:46 8.91340069
47 clkbuf_8_X_021:46 clkbuf_8_X_021:47 8.91340069
48 clkbuf_8_X_021:47 clkbuf_8_X_021:48 8.91340069
49 clkbuf_8_X_021:48 clkbuf_8_X_021:49 8.91340069
50 clkbuf_8_X_021:49 clkbuf_8_X_021:50 8.91340069
51 clkbuf_8_X_021:50 clkbuf_8_X_021:51 8.91340069
52 clkbuf_8_X_021:51 clkbuf_8_X_021:52 8.91340069
53 clkbuf_8_X_021:52 clkbuf_8_X_021:53 8.91340069
54 clkbuf_8_X_021:53 clkbuf_8_X_021:54 8.91340069
55 clkbuf_8_X_021:54 clkbuf_8_X_021:55 8.91340069
56 clkbuf_8_X_021:55 clkbuf_8_X_021:56 8.91340069
57 clkbuf_8_X_021:56 clkbuf_8_X_021:57 8.91340069
58 clkbuf_8_X_021:57 clkbuf_8_X_021:58 8.91340069
59 clkbuf_8_X_021:58 clkbuf_8_X_021:59 8.91340069
60 clkbuf_8_X_021:59 clkbuf_8_X_021:60 8.91340069
61 clkbuf_8_X_021:60 clkbuf_8_X_021:61 8.91340069
62 clkbuf_8_X_021:61 clkbuf_8_X_021:62 8.91340069
63 clkbuf_8_X_021:62 clkbuf_8_X_021:63 8.91340069
64 clkbuf_8_X_021:63 clkbuf_8_X_021:64 8.91340069
65 clkbuf_8_X_021:64 clkbuf_8_X_021:65 8.91340069
66 clkbuf_8_X_021:65 clkbuf_8_X_021:66 8.91340069
67 clkbuf_8_X_021:66 clkbuf_8_X_021:67 8.91340069
68 clkbuf_8_X_021:67 clkbuf_8_X_021:68 8.91340069
69 clkbuf_8_X_021:68 clkbuf_8_X_021:69 8.91340069
70 clkbuf_8_X_021:69 clkbuf_8_X_021:70 8.91340069
71 clkbuf_8_X_021:70 clkbuf_8_X_021:71 8.91340069
72 clkbuf_8_X_021:71 clkbuf_8_X_021:72 8.91340069
73 clkbuf_8_X_021:72 clkbuf_8_X_021:73 8.91340069
74 clkbuf_8_X_021:73 clkbuf_8_X_021:74 8.91340069
75 clkbuf_8_X_021:74 clkbuf_8_X_021:75 8.91340069
76 clkbuf_8_X_021:75 clkbuf_8_X_021:76 8.91340069
77 clkbuf_8_X_021:76 clkbuf_8_X_021:77 8.91340069
78 clkbuf_8_X_021:77 clkbuf_8_X_021:78 8.91340069
79 clkbuf_8_X_021:78 clkbuf_8_X_021:79 8.91340069
80 clkbuf_8_X_021:79 clkbuf_8_X_021:80 8.91340069
81 clkbuf_8_X_021:80 clkbuf_8_X_021:81 8.91340069
82 clkbuf_8_X_021:81 clkbuf_8_X_021:82 8.91340069
83 clkbuf_8_X_021:82 clkbuf_8_X_021:83 8.91340069
84 clkbuf_8_X_021:83 clkbuf_8_X_021:84 8.91340069
85 clkbuf_8_X_021:84 clkbuf_8_X_021:85 8.91340069
86 clkbuf_8_X_021:85 clkbuf_8_X_021:86 8.91340069
87 clkbuf_8_X_021:86 clkbuf_8_X_021:87 8.91340069
88 clkbuf_8_X_021:87 clkbuf_8_X_021:88 8.91340069
89 clkbuf_8_X_021:88 clkbuf_8_X_021:89 8.91340069
90 clkbuf_8_X_021:89 u1:B 0
91 clkbuf_8_X_021:85 clkbuf_8_X_021:90 8.91340069
92 clkbuf_8_X_021:90 clkbuf_8_X_021:91 8.91340069
93 clkbuf_8_X_021:91 clkbuf_8_X_021:92 8.91340069
94 clkbuf_8_X_021:92 clkbuf_8_X_021:93 8.91340069
95 clkbuf_8_X_021:93 u2:B 0
96 clkbuf_8_X_021:81 clkbuf_8_X_021:94 8.91340069
97 clkbuf_8_X_021:94 clkbuf_8_X_021:95 8.91340069
98 clkbuf_8_X_021:95 clkbuf_8_X_021:96 8.91340069
99 clkbuf_8_X_021:96 clkbuf_8_X_021:97 8.91340069
100 clkbuf_8_X_021:97 u3:B 0
101 clkbuf_8_X_021:73 clkbuf_8_X_021:98 8.91340069
102 clkbuf_8_X_021:98 clkbuf_8_X_021:99 8.91340069
103 clkbuf_8_X_021:99 clkbuf_8_X_021:100 8.91340069
104 clkbuf_8_X_021:100 clkbuf_8_X_021:101 8.91340069
105 clkbuf_8_X_021:101 clkbuf_8_X_021:102 8.91340069
106 clkbuf_8_X_021:102 clkbuf_8_X_021:103 8.91340069
107 clkbuf_8_X_021:103 clkbuf_8_X_021:104 8.91340069
108 clkbuf_8_X_021:104 clkbuf_8_X_021:105 8.91340069
109 clkbuf_8_X_021:105 clkbuf_8_X_021:106 8.91340069
110 clkbuf_8_X_021:106 clkbuf_8_X_021:107 8.91340069
111 clkbuf_8_X_021:107 clkbuf_8_X_021:108 8.91340069
112 clkbuf_8_X_021:108 clkbuf_8_X_021:109 8.91340069
113 clkbuf_8_X_021:109 u4:A 0
114 clkbuf_8_X_021:105 clkbuf_8_X_021:110 8.91340069
115 clkbuf_8_X_021:110 clkbuf_8_X_021:111 8.91340069
116 clkbuf_8_X_021:111 clkbuf_8_X_021:112 8.91340069
117 clkbuf_8_X_021:112 clkbuf_8_X_021:113 8.91340069
118 clkbuf_8_X_021:113 u5:A 0
119 clkbuf_8_X_021:65 clkbuf_8_X_021:114 8.91340069
120 clkbuf_8_X_021:114 clkbuf_8_X_021:115 8.91340069
121 clkbuf_8_X_021:115 clkbuf_8_X_021:116 8.91340069
122 clkbuf_8_X_021:116 clkbuf_8_X_021:117 8.91340069
123 clkbuf_8_X_021:117 clkbuf_8_X_021:118 8.91340069
124 clkbuf_8_X_021:118 clkbuf_8_X_021:119 8.91340069
125 clkbuf_8_X_021:119 clkbuf_8_X_021:120 8.91340069
126 clkbuf_8_X_021:120 clkbuf_8_X_021:121 8.91340069
127 clkbuf_8_X_021:121 clkbuf_8_X_021:122 8.91340069
128 clkbuf_8_X_021:122 clkbuf_8_X_021:123 8.91340069
129 clkbuf_8_X_021:123 clkbuf_8_X_021:124 8.91340069
130 clkbuf_8_X_021:124 clkbuf_8_X_021:125 8.91340069
131 clkbuf_8_X_021:125 clkbuf_8_X_021:126 8.91340069
132 clkbuf_8_X_021:126 clkbuf_8_X_021:127 8.91340069
133 clkbuf_8_X_021:127 clkbuf_8_X_021:128 8.91340069
134 clkbuf_8_X_021:128 clkbuf_8_X_021:129 8.91340069
135 clkbuf_8_X_021:129 clkbuf_8_X_021:130 8.91340069
136 clkbuf_8_X_021:130 clkbuf_8_X_021:131 8.91340069
137 clkbuf_8_X_021:131 clkbuf_8_X_021:132 8.91340069
138 clkbuf_8_X_021:132 clkbuf_8_X_021:133 8.91340069
139 clkbuf_8_X_021:133 u6:B 0
140 clkbuf_8_X_021:129 clkbuf_8_X_021:134 8.91340069
141 clkbuf_8_X_021:134 clkbuf_8_X_021:135 8.91340069
142 clkbuf_8_X_021:135 clkbuf_8_X_021:136 8.91340069
143 clkbuf_8_X_021:136 clkbuf_8_X_021:137 8.91340069
144 clkbuf_8_X_021:137 u7:B 0
145 clkbuf_8_X_021:121 clkbuf_8_X_021:138 8.91340069
146 clkbuf_8_X_021:138 clkbuf_8_X_021:139 8.91340069
147 clkbuf_8_X_021:139 clkbuf_8_X_021:140 8.91340069
148 clkbuf_8_X_021:140 clkbuf_8_X_021:141 8.91340069
149 clkbuf_8_X_021:141 clkbuf_8_X_021:142 8.91340069
150 clkbuf_8_X_021:142 clkbuf_8_X_021:143 8.91340069
151 clkbuf_8_X_021:143 clkbuf_8_X_021:144 8.91340069
152 clkbuf_8_X_021:144 clkbuf_8_X_021:145 8.91340069
153 clkbuf_8_X_021:145 clkbuf_8_X_021:146 8.91340069
154 clkbuf_8_X_021:146 clkbuf_8_X_021:147 8.91340069
155 clkbuf_8_X_021:147 clkbuf_8_X_021:148 8.91340069
156 clkbuf_8_X_021:148 clkbuf_8_X_021:149 8.91340069
157 clkbuf_8_X_021:149 u8:A 0
158 clkbuf_8_X_021:145 clkbuf_8_X_021:150 8.91340069
159 clkbuf_8_X_021:150 clkbuf_8_X_021:151 8.91340069
160 clkbuf_8_X_021:151 clkbuf_8_X_021:152 8.91340069
161 clkbuf_8_X_021:152 clkbuf_8_X_021:153 8.91340069
162 clkbuf_8_X_021:153 u9:B 0
163 clkbuf_8_X_021:49 clkbuf_8_X_021:154 8.91340069
164 clkbuf_8_X_021:154 clkbuf_8_X_021:155 8.91340069
165 clkbuf_8_X_021:155 clkbuf_8_X_021:156 8.91340069
166 clkbuf_8_X_021:156 clkbuf_8_X_021:157 8.91340069
167 clkbuf_8_X_021:157 clkbuf_8_X_021:158 8.91340069
168 clkbuf_8_X_021:158 clkbuf_8_X_021:159 8.91340069
169 clkbuf_8_X_021:159 clkbuf_8_X_021:160 8.91340069
170 clkbuf_8_X_021:160 clkbuf_8_X_021:161 8.91340069
171 clkbuf_8_X_021:161 clkbuf_8_X_021:162 8.91340069
172 clkbuf_8_X_021:162 clkbuf_8_X_021:163 8.91340069
173 clkbuf_8_X_021:163 clkbuf_8_X_021:164 8.91340069
174 clkbuf_8_X_021:164 clkbuf_8_X_021:165 8.91340069
175 clkbuf_8_X_021:165 clkbuf_8_X_021:166 8.91340069
176 clkbuf_8_X_021:166 clkbuf_8_X_021:167 8.91340069
177 clkbuf_8_X_021:167 clkbuf_8_X_021:168 8.91340069
178 clkbuf_8_X_021:168 clkbuf_8_X_021:169 8.91340069
179 clkbuf_8_X_021:169 clkbuf_8_X_021:170 8.91340069
180 clkbuf_8_X_021:170 clkbuf_8_X_021:171 8.91340069
181 clkbuf_8_X_021:171 clkbuf_8_X_021:172 8.91340069
182 clkbuf_8_X_021:172 clkbuf_8_X_021:173 8.91340069
183 clkbuf_8_X_021:173 clkbuf_8_X_021:174 8.91340069
184 clkbuf_8_X_021:174 clkbuf_8_X_021:175 8.91340069
185 clkbuf_8_X_021:175 clkbuf_8_X_021:176 8.91340069
186 clkbuf_8_X_021:176 clkbuf_8_X_021:177 8.91340069
187 clkbuf_8_X_021:177 clkbuf_8_X_021:178 8.91340069
188 clkbuf_8_X_021:178 clkbuf_8_X_021:179 8.91340069
189 clkbuf_8_X_021:179 clkbuf_8_X_021:180 8.91340069
190 clkbuf_8_X_021:180 clkbuf_8_X_021:181 8.91340069
191 clkbuf_8_X_021:181 clkbuf_8_X_021:182 8.91340069
192 clkbuf_8_X_021:182 clkbuf_8_X_021:183 8.91340069
193 clkbuf_8_X_021:183 clkbuf_8_X_021:184 8.91340069
194 clkbuf_8_X_021:184 clkbuf_8_X_021:185 8.91340069
195 clkbuf_8_X_021:185 clkbuf_8_X_021:186 8.91340069
196 clkbuf_8_X_021:186 clkbuf_8_X_021:187 8.91340069
197 clkbuf_8_X_021:187 clkbuf_8_X_021:188 8.91340069
198 clkbuf_8_X_021:188 clkbuf_8_X_021:189 8.91340069
199 clkbuf_8_X_021:189 clkbuf_8_X_021:190 8.91340069
200 clkbuf_8_X_021:190 clkbuf_8_X_021:191 8.91340069
201 clkbuf_8_X_021:191 clkbuf_8_X_021:192 8.91340069
202 clkbuf_8_X_021:192 clkbuf_8_X_021:193 8.91340069
203 clkbuf_8_X_021:193 u10:B 0
204 clkbuf_8_X_021:189 clkbuf_8_X_021:194 8.91340069
205 clkbuf_8_X_021:194 clkbuf_8_X_021:195 8.91340069
206 clkbuf_8_X_021:195 clkbuf_8_X_021:196 8.91340069
207 clkbuf_8_X_021:196 clkbuf_8_X_021:197 8.91340069
208 clkbuf_8_X_021:197 u11:A 0
209 clkbuf_8_X_021:185 clkbuf_8_X_021:198 8.91340069
210 clkbuf_8_X_021:198 clkbuf_8_X_021:199 8.91340069
211 clkbuf_8_X_021:199 clkbuf_8_X_021:200 8.91340069
212 clkbuf_8_X_021:200 clkbuf_8_X_021:201 8.91340069
213 clkbuf_8_X_021:201 u12:B 0
214 clkbuf_8_X_021:177 clkbuf_8_X_021:202 8.91340069
215 clkbuf_8_X_021:202 clkbuf_8_X_021:203 8.91340069
216 clkbuf_8_X_021:203 clkbuf_8_X_021:204 8.91340069
217 clkbuf_8_X_021:204 clkbuf_8_X_021:205 8.91340069
218 clkbuf_8_X_021:205 clkbuf_8_X_021:206 8.91340069
219 clkbuf_8_X_021:206 clkbuf_8_X_021:207 8.91340069
220 clkbuf_8_X_021:207 clkbuf_8_X_021:208 8.91340069
221 clkbuf_8_X_021:208 clkbuf_8_X_021:209 8.91340069
222 clkbuf_8_X_021:209 clkbuf_8_X_021:210 8.91340069
223 clkbuf_8_X_021:210 clkbuf_8_X_021:211 8.91340069
224 clkbuf_8_X_021:211 clkbuf_8_X_021:212 8.91340069
225 clkbuf_8_X_021:212 clkbuf_8_X_021:213 8.91340069
226 clkbuf_8_X_021:213 u13:B 0
227 clkbuf_8_X_021:209 clkbuf_8_X_021:214 8.91340069
228 clkbuf_8_X_021:214 clkbuf_8_X_021:215 8.91340069
229 clkbuf_8_X_021:215 clkbuf_8_X_021:216 8.91340069
230 clkbuf_8_X_021:216 clkbuf_8_X_021:217 8.91340069
231 clkbuf_8_X_021:217 u14:B 0
232 clkbuf_8_X_021:169 clkbuf_8_X_021:218 8.91340069
233 clkbuf_8_X_021:218 clkbuf_8_X_021:219 8.91340069
234 clkbuf_8_X_021:219 clkbuf_8_X_021:220 8.91340069
235 clkbuf_8_X_021:220 clkbuf_8_X_021:221 8.91340069
236 clkbuf_8_X_021:221 clkbuf_8_X_021:222 8.91340069
237 clkbuf_8_X_021:222 clkbuf_8_X_021:223 8.91340069
238 clkbuf_8_X_021:223 clkbuf_8_X_021:224 8.91340069
239 clkbuf_8_X_021:224 clkbuf_8_X_021:225 8.91340069
240 clkbuf_8_X_021:225 clkbuf_8_X_021:226 8.91340069
241 clkbuf_8_X_021:226 clkbuf_8_X_021:227 8.91340069
242 clkbuf_8_X_021:227 clkbuf_8_X_021:228 8.91340069
243 clkbuf_8_X_021:228 clkbuf_8_X_021:229 8.91340069
244 clkbuf_8_X_021:229 clkbuf_8_X_021:230 8.91340069
245 clkbuf_8_X_021:230 clkbuf_8_X_021:231 8.91340069
246 clkbuf_8_X_021:231 clkbuf_8_X_021:232 8.91340069
247 clkbuf_8_X_021:232 clkbuf_8_X_021:233 8.91340069
248 clkbuf_8_X_021:233 clkbuf_8_X_021:234 8.91340069
249 clkbuf_8_X_021:234 clkbuf_8_X_021:235 8.91340069
250 clkbuf_8_X_021:235 clkbuf_8_X_021:236 8.91340069
251 clkbuf_8_X_021:236 clkbuf_8_X_021:237 8.91340069
252 clkbuf_8_X_021:237 u15:A 0
253 clkbuf_8_X_021:233 clkbuf_8_X_021:238 8.91340069
254 clkbuf_8_X_021:238 clkbuf_8_X_021:239 8.91340069
255 clkbuf_8_X_021:239 clkbuf_8_X_021:240 8.91340069
256 clkbuf_8_X_021:240 clkbuf_8_X_021:241 8.91340069
257 clkbuf_8_X_021:241 u16:B 0
258 clkbuf_8_X_021:225 clkbuf_8_X_021:242 8.91340069
259 clkbuf_8_X_021:242 clkbuf_8_X_021:243 8.91340069
260 clkbuf_8_X_021:243 clkbuf_8_X_021:244 8.91340069
261 clkbuf_8_X_021:244 clkbuf_8_X_021:245 8.91340069
262 clkbuf_8_X_021:245 clkbuf_8_X_021:246 8.91340069
263 clkbuf_8_X_021:246 clkbuf_8_X_021:247 8.91340069
264 clkbuf_8_X_021:247 clkbuf_8_X_021:248 8.91340069
265 clkbuf_8_X_021:248 clkbuf_8_X_021:249 8.91340069
266 clkbuf_8_X_021:249 clkbuf_8_X_021:250 8.91340069
267 clkbuf_8_X_021:250 clkbuf_8_X_021:251 8.91340069
268 clkbuf_8_X_021:251 clkbuf_8_X_021:252 8.91340069
269 clkbuf_8_X_021:252 clkbuf_8_X_021:253 8.91340069
270 clkbuf_8_X_021:253 u17:A 0
271 clkbuf_8_X_021:249 clkbuf_8_X_021:254 8.91340069
272 clkbuf_8_X_021:254 clkbuf_8_X_021:255 8.91340069
273 clkbuf_8_X_021:255 clkbuf_8_X_021:256 8.91340069
274 clkbuf_8_X_021:256 clkbuf_8_X_021:257 8.91340069
275 clkbuf_8_X_021:257 u18:C 0
276 clkbuf_8_X_021:33 clkbuf_8_X_021:258 8.91340069
277 clkbuf_8_X_021:258 clkbuf_8_X_021:259 8.91340069
278 clkbuf_8_X_021:259 clkbuf_8_X_021:260 8.91340069
279 clkbuf_8_X_021:260 clkbuf_8_X_021:261 8.91340069
280 clkbuf_8_X_021:261 clkbuf_8_X_021:262 8.91340069
281 clkbuf_8_X_021:262 clkbuf_8_X_021:263 8.91340069
282 clkbuf_8_X_021:263 clkbuf_8_X_021:264 8.91340069
283 clkbuf_8_X_021:264 clkbuf_8_X_021:265 8.91340069
284 clkbuf_8_X_021:265 clkbuf_8_X_021:266 8.91340069
285 clkbuf_8_X_021:266 clkbuf_8_X_021:267 8.91340069
286 clkbuf_8_X_021:267 clkbuf_8_X_021:268 8.91340069
287 clkbuf_8_X_021:268 clkbuf_8_X_021:269 8.91340069
288 clkbuf_8_X_021:269 clkbuf_8_X_021:270 8.91340069
289 clkbuf_8_X_021:270 clkbuf_8_X_021:271 8.91340069
290 clkbuf_8_X_021:271 clkbuf_8_X_021:272 8.91340069
291 clkbuf_8_X_021:272 clkbuf_8_X_021:273 8.91340069
292 clkbuf_8_X_021:273 clkbuf_8_X_021:274 8.91340069
293 clkbuf_8_X_021:274 clkbuf_8_X_021:275 8.91340069
294 clkbuf_8_X_021:275 clkbuf_8_X_021:276 8.91340069
295 clkbuf_8_X_021:276 clkbuf_8_X_021:277 8.91340069
296 clkbuf_8_X_021:277 clkbuf_8_X_021:278 8.91340069
297 clkbuf_8_X_021:278 clkbuf_8_X_021:279 8.91340069
298 clkbuf_8_X_021:279 clkbuf_8_X_021:280 8.91340069
299 clkbuf_8_X_021:280 clkbuf_8_X_021:281 8.91340069
300 clkbuf_8_X_021:281 clkbuf_8_X_021:282 8.91340069
301 clkbuf_8_X_021:282 clkbuf_8_X_021:283 8.91340069
302 clkbuf_8_X_021:283 clkbuf_8_X_021:284 8.91340069
303 clkbuf_8_X_021:284 clkbuf_8_X_021:285 8.91340069
304 clkbuf_8_X_021:285 clkbuf_8_X_021:286 8.91340069
305 clkbuf_8_X_021:286 clkbuf_8_X_021:287 8.91340069
306 clkbuf_8_X_021:287 clkbuf_8_X_021:288 8.91340069
307 clkbuf_8_X_021:288 clkbuf_8_X_021:289 8.91340069
308 clkbuf_8_X_021:289 clkbuf_8_X_021:290 8.91340069
309 clkbuf_8_X_021:290 clkbuf_8_X_021:291 8.91340069
310 clkbuf_8_X_021:291 clkbuf_8_X_021:292 8.91340069
311 clkbuf_8_X_021:292 clkbuf_8_X_021:293 8.91340069
312 clkbuf_8_X_021:293 clkbuf_8_X_021:294 8.91340069
313 clkbuf_8_X_021:294 clkbuf_8_X_021:295 8.91340069
314 clkbuf_8_X_021:295 clkbuf_8_X_021:296 8.91340069
315 clkbuf_8_X_021:296 clkbuf_8_X_021:297 8.91340069
316 clkbuf_8_X_021:297 clkbuf_8_X_021:298 8.91340069
317 clkbuf_8_X_021:298 clkbuf_8_X_021:299 8.91340069
318 clkbuf_8_X_021:299 clkbuf_8_X_021:300 8.91340069
319 clkbuf_8_X_021:300 clkbuf_8_X_021:301 8.91340069
320 clkbuf_8_X_021:301 clkbuf_8_X_021:302 8.91340069
321 clkbuf_8_X_021:302 clkbuf_8_X_021:303 8.91340069
322 clkbuf_8_X_021:303 clkbuf_8_X_021:304 8.91340069
323 clkbuf_8_X_021:304 clkbuf_8_X_021:305 8.91340069
324 clkbuf_8_X_021:305 clkbuf_8_X_021:306 8.91340069
325 clkbuf_8_X_021:306 clkbuf_8_X_021:307 8.91340069
326 clkbuf_8_X_021:307 clkbuf_8_X_021:308 8.91340069
327 clkbuf_8_X_021:308 clkbuf_8_X_021:309 8.91340069
328 clkbuf_8_X_021:309 clkbuf_8_X_021:310 8.91340069
329 clkbuf_8_X_021:310 clkbuf_8_X_021:311 8.91340069
330 clkbuf_8_X_021:311 clkbuf_8_X_021:312 8.91340069
331 clkbuf_8_X_021:312 clkbuf_8_X_021:313 8.91340069
332 clkbuf_8_X_021:313 u19:A 0
333 clkbuf_8_X_021:309 clkbuf_8_X_021:314 8.91340069
334 clkbuf_8_X_021:314 clkbuf_8_X_021:315 8.91340069
335 clkbuf_8_X_021:315 clkbuf_8_X_021:316 8.91340069
336 clkbuf_8_X_021:316 clkbuf_8_X_021:317 8.91340069
337 clkbuf_8_X_021:317 u20:C 0
338 clkbuf_8_X_021:305 clkbuf_8_X_021:318 8.91340069
339 clkbuf_8_X_021:318 clkbuf_8_X_021:319 8.91340069
340 clkbuf_8_X_021:319 clkbuf_8_X_021:320 8.91340069
341 clkbuf_8_X_021:320 clkbuf_8_X_021:321 8.91340069
342 clkbuf_8_X_021:321 u21:A 0
343 clkbuf_8_X_021:297 clkbuf_8_X_021:322 8.91340069
344 clkbuf_8_X_021:322 clkbuf_8_X_021:323 8.91340069
345 clkbuf_8_X_021:323 clkbuf_8_X_021:324 8.91340069
346 clkbuf_8_X_021:324 clkbuf_8_X_021:325 8.91340069
347 clkbuf_8_X_021:325 clkbuf_8_X_021:326 8.91340069
348 clkbuf_8_X_021:326 clkbuf_8_X_021:327 8.91340069
349 clkbuf_8_X_021:327 clkbuf_8_X_021:328 8.91340069
350 clkbuf_8_X_021:328 clkbuf_8_X_021:329 8.91340069
351 clkbuf_8_X_021:329 clkbuf_8_X_021:330 8.91340069
352 clkbuf_8_X_021:330 clkbuf_8_X_021:331 8.91340069
353 clkbuf_8_X_021:331 clkbuf_8_X_021:332 8.91340069
354 clkbuf_8_X_021:332 clkbuf_8_X_021:333 8.91340069
355 clkbuf_8_X_021:333 u22:B 0
356 clkbuf_8_X_021:329 clkbuf_8_X_021:334 8.91340069
357 clkbuf_8_X_021:334 clkbuf_8_X_021:335 8.91340069
358 clkbuf_8_X_021:335 clkbuf_8_X_021:336 8.91340069
359 clkbuf_8_X_021:336 clkbuf_8_X_021:337 8.91340069
360 clkbuf_8_X_021:337 u23:A 0
361 clkbuf_8_X_021:289 clkbuf_8_X_021:338 8.91340069
362 clkbuf_8_X_021:338 clkbuf_8_X_021:339 8.91340069
363 clkbuf_8_X_021:339 clkbuf_8_X_021:340 8.91340069
364 clkbuf_8_X_021:340 clkbuf_8_X_021:341 8.91340069
365 clkbuf_8_X_021:341 clkbuf_8_X_021:342 8.91340069
366 clkbuf_8_X_021:342 clkbuf_8_X_021:343 8.91340069
367 clkbuf_8_X_021:343 clkbuf_8_X_021:344 8.91340069
368 clkbuf_8_X_021:344 clkbuf_8_X_021:345 8.91340069
369 clkbuf_8_X_021:345 clkbuf_8_X_021:346 8.91340069
370 clkbuf_8_X_021:346 clkbuf_8_X_021:347 8.91340069
371 clkbuf_8_X_021:347 clkbuf_8_X_021:348 8.91340069
372 clkbuf_8_X_021:348 clkbuf_8_X_021:349 8.91340069
373 clkbuf_8_X_021:349 clkbuf_8_X_021:350 8.91340069
374 clkbuf_8_X_021:350 clkbuf_8_X_021:351 8.91340069
375 clkbuf_8_X_021:351 clkbuf_8_X_021:352 8.91340069
376 clkbuf_8_X_021:352 clkbuf_8_X_021:353 8.91340069
377 clkbuf_8_X_021:353 clkbuf_8_X_021:354 8.91340069
378 clkbuf_8_X_021:354 clkbuf_8_X_021:355 8.91340069
379 clkbuf_8_X_021:355 clkbuf_8_X_021:356 8.91340069
380 clkbuf_8_X_021:356 clkbuf_8_X_021:357 8.91340069
381 clkbuf_8_X_021:357 u24:A 0
382 clkbuf_8_X_021:353 clkbuf_8_X_021:358 8.91340069
383 clkbuf_8_X_021:358 clkbuf_8_X_021:359 8.91340069
384 clkbuf_8_X_021:359 clkbuf_8_X_021:360 8.91340069
385 clkbuf_8_X_021:360 clkbuf_8_X_021:361 8.91340069
386 clkbuf_8_X_021:361 u25:B 0
387 clkbuf_8_X_021:345 clkbuf_8_X_021:362 8.91340069
388 clkbuf_8_X_021:362 clkbuf_8_X_021:363 8.91340069
389 clkbuf_8_X_021:363 clkbuf_8_X_021:364 8.91340069
390 clkbuf_8_X_021:364 clkbuf_8_X_021:365 8.91340069
391 clkbuf_8_X_021:365 clkbuf_8_X_021:366 8.91340069
392 clkbuf_8_X_021:366 clkbuf_8_X_021:367 8.91340069
393 clkbuf_8_X_021:367 clkbuf_8_X_021:368 8.91340069
394 clkbuf_8_X_021:368 clkbuf_8_X_021:369 8.91340069
395 clkbuf_8_X_021:369 clkbuf_8_X_021:370 8.91340069
396 clkbuf_8_X_021:370 clkbuf_8_X_021:371 8.91340069
397 clkbuf_8_X_021:371 clkbuf_8_X_021:372 8.91340069
398 clkbuf_8_X_021:372 clkbuf_8_X_021:373 8.91340069
399 clkbuf_8_X_021:373 u26:A 0
400 clkbuf_8_X_021:369 clkbuf_8_X_021:374 8.91340069
401 clkbuf_8_X_021:374 clkbuf_8_X_021:375 8.91340069
402 clkbuf_8_X_021:375 clkbuf_8_X_021:376 8.91340069
403 clkbuf_8_X_021:376 clkbuf_8_X_021:377 8.91340069
404 clkbuf_8_X_021:377 u27:A 0
405 clkbuf_8_X_021:273 clkbuf_8_X_021:378 8.91340069
406 clkbuf_8_X_021:378 clkbuf_8_X_021:379 8.91340069
407 clkbuf_8_X_021:379 clkbuf_8_X_021:380 8.91340069
408 clkbuf_8_X_021:380 clkbuf_8_X_021:381 8.91340069
409 clkbuf_8_X_021:381 clkbuf_8_X_021:382 8.91340069
410 clkbuf_8_X_021:382 clkbuf_8_X_021:383 8.91340069
411 clkbuf_8_X_021:383 clkbuf_8_X_021:384 8.91340069
412 clkbuf_8_X_021:384 clkbuf_8_X_021:385 8.91340069
413 clkbuf_8_X_021:385 clkbuf_8_X_021:386 8.91340069
414 clkbuf_8_X_021:386 clkbuf_8_X_021:387 8.91340069
415 clkbuf_8_X_021:387 clkbuf_8_X_021:388 8.91340069
416 clkbuf_8_X_021:388 clkbuf_8_X_021:389 8.91340069
417 clkbuf_8_X_021:389 clkbuf_8_X_021:390 8.91340069
418 clkbuf_8_X_021:390 clkbuf_8_X_021:391 8.91340069
419 clkbuf_8_X_021:391 clkbuf_8_X_021:392 8.91340069
420 clkbuf_8_X_021:392 clkbuf_8_X_021:393 8.91340069
421 clkbuf_8_X_021:393 clkbuf_8_X_021:394 8.91340069
422 clkbuf_8_X_021:394 clkbuf_8_X_021:395 8.91340069
423 clkbuf_8_X_021:395 clkbuf_8_X_021:396 8.91340069
424 clkbuf_8_X_021:396 clkbuf_8_X_021:397 8.91340069
425 clkbuf_8_X_021:397 clkbuf_8_X_021:398 8.91340069
426 clkbuf_8_X_021:398 clkbuf_8_X_021:399 8.91340069
427 clkbuf_8_X_021:399 clkbuf_8_X_021:400 8.91340069
428 clkbuf_8_X_021:400 clkbuf_8_X_021:401 8.91340069
429 clkbuf_8_X_021:401 clkbuf_8_X_021:402 8.91340069
430 clkbuf_8_X_021:402 clkbuf_8_X_021:403 8.91340069
431 clkbuf_8_X_021:403 clkbuf_8_X_021:404 8.91340069
432 clkbuf_8_X_021:404 clkbuf_8_X_021:405 8.91340069
433 clkbuf_8_X_021:405 clkbuf_8_X_021:406 8.91340069
434 clkbuf_8_X_021:406 clkbuf_8_X_021:407 8.91340069
435 clkbuf_8_X_021:407 clkbuf_8_X_021:408 8.91340069
436 clkbuf_8_X_021:408 clkbuf_8_X_021:409 8.91340069
437 clkbuf_8_X_021:409 clkbuf_8_X_021:410 8.91340069
438 clkbuf_8_X_021:410 clkbuf_8_X_021:411 8.91340069
439 clkbuf_8_X_021:411 clkbuf_8_X_021:412 8.91340069
440 clkbuf_8_X_021:412 clkbuf_8_X_021:413 8.91340069
441 clkbuf_8_X_021:413 u28:B 0
442 clkbuf_8_X_021:409 clkbuf_8_X_021:414 8.91340069
443 clkbuf_8_X_021:414 clkbuf_8_X_021:415 8.91340069
444 clkbuf_8_X_021:415 clkbuf_8_X_021:416 8.91340069
445 clkbuf_8_X_021:416 clkbuf_8_X_021:417 8.91340069
446 clkbuf_8_X_021:417 u29:A 0
447 clkbuf_8_X_021:401 clkbuf_8_X_021:418 8.91340069
448 clkbuf_8_X_021:418 clkbuf_8_X_021:419 8.91340069
449 clkbuf_8_X_021:419 clkbuf_8_X_021:420 8.91340069
450 clkbuf_8_X_021:420 clkbuf_8_X_021:421 8.91340069
451 clkbuf_8_X_021:421 clkbuf_8_X_021:422 8.91340069
452 clkbuf_8_X_021:422 clkbuf_8_X_021:423 8.91340069
453 clkbuf_8_X_021:423 clkbuf_8_X_021:424 8.91340069
454 clkbuf_8_X_021:424 clkbuf_8_X_021:425 8.91340069
455 clkbuf_8_X_021:425 clkbuf_8_X_021:426 8.91340069
456 clkbuf_8_X_021:426 clkbuf_8_X_021:427 8.91340069
457 clkbuf_8_X_021:427 clkbuf_8_X_021:428 8.91340069
458 clkbuf_8_X_021:428 clkbuf_8_X_021:429 8.91340069
459 clkbuf_8_X_021:429 u30:B 0
460 clkbuf_8_X_021:425 clkbuf_8_X_021:430 8.91340069
461 clkbuf_8_X_021:430 clkbuf_8_X_021:431 8.91340069
462 clkbuf_8_X_021:431 clkbuf_8_X_021:432 8.91340069
463 clkbuf_8_X_021:432 clkbuf_8_X_021:433 8.91340069
464 clkbuf_8_X_021:433 u31:B 0
465 clkbuf_8_X_021:393 clkbuf_8_X_021:434 8.91340069
466 clkbuf_8_X_021:434 clkbuf_8_X_021:435 8.91340069
467 clkbuf_8_X_021:435 clkbuf_8_X_021:436 8.91340069
468 clkbuf_8_X_021:436 clkbuf_8_X_021:437 8.91340069
469 clkbuf_8_X_021:437 clkbuf_8_X_021:438 8.91340069
470 clkbuf_8_X_021:438 clkbuf_8_X_021:439 8.91340069
471 clkbuf_8_X_021:439 clkbuf_8_X_021:440 8.91340069
472 clkbuf_8_X_021:440 clkbuf_8_X_021:441 8.91340069
473 clkbuf_8_X_021:441 clkbuf_8_X_021:442 8.91340069
474 clkbuf_8_X_021:442 clkbuf_8_X_021:443 8.91340069
475 clkbuf_8_X_021:443 clkbuf_8_X_021:444 8.91340069
476 clkbuf_8_X_021:444 clkbuf_8_X_021:445 8.91340069
477 clkbuf_8_X_021:445 clkbuf_8_X_021:446 8.91340069
478 clkbuf_8_X_021:446 clkbuf_8_X_021:447 8.91340069
479 clkbuf_8_X_021:447 clkbuf_8_X_021:448 8.91340069
480 clkbuf_8_X_021:448 clkbuf_8_X_021:449 8.91340069
481 clkbuf_8_X_021:449 clkbuf_8_X_021:450 8.91340069
482 clkbuf_8_X_021:450 clkbuf_8_X_021:451 8.91340069
483 clkbuf_8_X_021:451 clkbuf_8_X_021:452 8.91340069
484 clkbuf_8_X_021:452 clkbuf_8_X_021:453 8.91340069
485 clkbuf_8_X_021:453 u32:B 0
486 clkbuf_8_X_021:449 clkbuf_8_X_021:454 8.91340069
487 clkbuf_8_X_021:454 clkbuf_8_X_021:455 8.91340069
488 clkbuf_8_X_021:455 clkbuf_8_X_021:456 8.91340069
489 clkbuf_8_X_021:456 clkbuf_8_X_021:457 8.91340069
490 clkbuf_8_X_021:457 u33:A 0
491 clkbuf_8_X_021:441 clkbuf_8_X_021:458 8.91340069
492 clkbuf_8_X_021:458 clkbuf_8_X_021:459 8.91340069
493 clkbuf_8_X_021:459 clkbuf_8_X_021:460 8.91340069
494 clkbuf_8_X_021:460 clkbuf_8_X_021:461 8.91340069
495 clkbuf_8_X_021:461 clkbuf_8_X_021:462 8.91340069
496 clkbuf_8_X_021:462 clkbuf_8_X_021:463 8.91340069
497 clkbuf_8_X_021:463 clkbuf_8_X_021:464 8.91340069
498 clkbuf_8_X_021:464 clkbuf_8_X_021:465 8.91340069
499 clkbuf_8_X_021:465 clkbuf_8_X_021:466 8.91340069
500 clkbuf_8_X_021:466 clkbuf_8_X_021:467 8.91340069
501 clkbuf_8_X_021:467 clkbuf_8_X_021:468 8.91340069
502 clkbuf_8_X_021:468 clkbuf_8_X_021:469 8.91340069
503 clkbuf_8_X_021:469 u34:A 0
504 clkbuf_8_X_021:465 clkbuf_8_X_021:470 8.91340069
505 clkbuf_8_X_021:470 clkbuf_8_X_021:471 8.91340069
506 clkbuf_8_X_021:471 clkbuf_8_X_021:472 8.91340069
507 clkbuf_8_X_021:472 clkbuf_8_X_021:473 8.91340069
508 clkbuf_8_X_021:473 u35:B 0
*END
