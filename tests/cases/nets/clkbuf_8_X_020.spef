// Written by abceff nets -seed 1
// Case net clkbuf_8_X_020: clkbuf_8 X driving a star of fanout 32 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_020"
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

*D_NET clkbuf_8_X_020 419.939251
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__nand2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__nand3_1
*I u28:B I *D sky130_fd_sc_hd__nand2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 clkbuf_8_X_020:1 12.3511545
2 clkbuf_8_X_020:2 0.771947153
3 clkbuf_8_X_020:3 0.771947153
4 clkbuf_8_X_020:4 0.771947153
5 clkbuf_8_X_020:5 0.771947153
6 clkbuf_8_X_020:6 0.771947153
7 clkbuf_8_X_020:7 0.771947153
8 clkbuf_8_X_020:8 0.771947153
9 clkbuf_8_X_020:9 0.771947153
10 clkbuf_8_X_020:10 0.771947153
11 clkbuf_8_X_020:11 0.771947153
12 clkbuf_8_X_020:12 0.771947153
13 clkbuf_8_X_020:13 0.771947153
14 clkbuf_8_X_020:14 0.771947153
15 clkbuf_8_X_020:15 0.771947153
16 clkbuf_8_X_020:16 0.771947153
17 clkbuf_8_X_020:17 0.771947153
18 clkbuf_8_X_020:18 0.385973577
19 clkbuf_8_X_020:19 0.771947153
20 clkbuf_8_X_020:20 0.771947153
21 clkbuf_8_X_020:21 0.771947153
22 clkbuf_8_X_020:22 0.771947153
23 clkbuf_8_X_020:23 0.771947153
24 clkbuf_8_X_020:24 0.771947153
25 clkbuf_8_X_020:25 0.771947153
26 clkbuf_8_X_020:26 0.771947153
27 clkbuf_8_X_020:27 0.771947153
28 clkbuf_8_X_020:28 0.771947153
29 clkbuf_8_X_020:29 0.771947153
30 clkbuf_8_X_020:30 0.771947153
31 clkbuf_8_X_020:31 0.771947153
32 clkbuf_8_X_020:32 0.771947153
33 clkbuf_8_X_020:33 0.771947153
34 clkbuf_8_X_020:34 0.771947153
35 clkbuf_8_X_020:35 0.385973577
36 clkbuf_8_X_020:36 0.771947153
37 clkbuf_8_X_020:37 0.771947153
38 clkbuf_8_X_020:38 0.771947153
39 clkbuf_8_X_020:39 0.771947153
40 clkbuf_8_X_020:40 0.771947153
41 clkbuf_8_X_020:41 0.771947153
42 clkbuf_8_X_020:42 0.771947153
43 clkbuf_8_X_020:43 0.771947153
44 clkbuf_8_X_020:44 0.771947153
45 clkbuf_8_X_020:45 0.771947153
46 clkbuf_8_X_020:46 0.771947153
47 clkbuf_8_X_020:47 0.771947153
48 clkbuf_8_X_020:48 0.771947153
49 clkbuf_8_X_020:49 0.771947153
50 clkbuf_8_X_020:50 0.771947153
51 clkbuf_8_X_020:51 0.771947153
52 clkbuf_8_X_020:52 0.385973577
53 clkbuf_8_X_020:53 0.771947153
54 clkbuf_8_X_020:54 0.771947153
55 clkbuf_8_X_020:55 0.771947153
56 clkbuf_8_X_020:56 0.771947153
57 clkbuf_8_X_020:57 0.771947153
58 clkbuf_8_X_020:58 0.771947153
59 clkbuf_8_X_020:59 0.771947153
60 clkbuf_8_X_020:60 0.771947153
61 clkbuf_8_X_020:61 0.771947153
62 clkbuf_8_X_020:62 0.771947153
63 clkbuf_8_X_020:63 0.771947153
64 clkbuf_8_X_020:64 0.771947153
65 clkbuf_8_X_020:65 0.771947153
66 clkbuf_8_X_020:66 0.771947153
67 clkbuf_8_X_020:67 0.771947153
68 clkbuf_8_X_020:68 0.771947153
69 clkbuf_8_X_020:69 0.385973577
70 clkbuf_8_X_020:70 0.771947153
71 clkbuf_8_X_020:71 0.771947153
72 clkbuf_8_X_020:72 0.771947153
73 clkbuf_8_X_020:73 0.771947153
74 clkbuf_8_X_020:74 0.771947153
75 clkbuf_8_X_020:75 0.771947153
76 clkbuf_8_X_020:76 0.771947153
77 clkbuf_8_X_020:77 0.771947153
78 clkbuf_8_X_020:78 0.771947153
79 clkbuf_8_X_020:79 0.771947153
80 clkbuf_8_X_020:80 0.771947153
81 clkbuf_8_X_020:81 0.771947153
82 clkbuf_8_X_020:82 0.771947153
83 clkbuf_8_X_020:83 0.771947153
84 clkbuf_8_X_020:84 0.771947153
85 clkbuf_8_X_020:85 0.771947153
86 clkbuf_8_X_020:86 0.385973577
87 clkbuf_8_X_020:87 0.771947153
88 clkbuf_8_X_020:88 0.771947153
89 clkbuf_8_X_020:89 0.771947153
90 clkbuf_8_X_020:90 0.771947153
91 clkbuf_8_X_020:91 0.771947153
92 clkbuf_8_X_020:92 0.771947153
93 clkbuf_8_X_020:93 0.771947153
94 clkbuf_8_X_020:94 0.771947153
95 clkbuf_8_X_020:95 0.771947153
96 clkbuf_8_X_020:96 0.771947153
97 clkbuf_8_X_020:97 0.771947153
98 clkbuf_8_X_020:98 0.771947153
99 clkbuf_8_X_020:99 0.771947153
100 clkbuf_8_X_020:100 0.771947153
101 clkbuf_8_X_020:101 0.771947153
102 clkbuf_8_X_020:102 0.771947153
103 clkbuf_8_X_020:103 0.385973577
104 clkbuf_8_X_020:104 0.771947153
105 clkbuf_8_X_020:105 0.771947153
106 clkbuf_8_X_020:106 0.771947153
107 clkbuf_8_X_020:107 0.771947153
108 clkbuf_8_X_020:108 0.771947153
109 clkbuf_8_X_020:109 0.771947153
110 clkbuf_8_X_020:110 0.771947153
111 clkbuf_8_X_020:111 0.771947153
112 clkbuf_8_X_020:112 0.771947153
113 clkbuf_8_X_020:113 0.771947153
114 clkbuf_8_X_020:114 0.771947153
115 clkbuf_8_X_020:115 0.771947153
116 clkbuf_8_X_020:116 0.771947153
117 clkbuf_8_X_020:117 0.771947153
118 clkbuf_8_X_020:118 0.771947153
119 clkbuf_8_X_020:119 0.771947153
120 clkbuf_8_X_020:120 0.385973577
121 clkbuf_8_X_020:121 0.771947153
122 clkbuf_8_X_020:122 0.771947153
123 clkbuf_8_X_020:123 0.771947153
124 clkbuf_8_X_020:124 0.771947153
125 clkbuf_8_X_020:125 0.771947153
126 clkbuf_8_X_020:126 0.771947153
127 clkbuf_8_X_020:127 0.771947153
128 clkbuf_8_X_020:128 0.771947153
129 clkbuf_8_X_020:129 0.771947153
130 clkbuf_8_X_020:130 0.771947153
131 clkbuf_8_X_020:131 0.771947153
132 clkbuf_8_X_020:132 0.771947153
133 clkbuf_8_X_020:133 0.771947153
134 clkbuf_8_X_020:134 0.771947153
135 clkbuf_8_X_020:135 0.771947153
136 clkbuf_8_X_020:136 0.771947153
137 clkbuf_8_X_020:137 0.385973577
138 clkbuf_8_X_020:138 0.771947153
139 clkbuf_8_X_020:139 0.771947153
140 clkbuf_8_X_020:140 0.771947153
141 clkbuf_8_X_020:141 0.771947153
142 clkbuf_8_X_020:142 0.771947153
143 clkbuf_8_X_020:143 0.771947153
144 clkbuf_8_X_020:144 0.771947153
145 clkbuf_8_X_020:145 0.771947153
146 clkbuf_8_X_020:146 0.771947153
147 clkbuf_8_X_020:147 0.771947153
148 clkbuf_8_X_020:148 0.771947153
149 clkbuf_8_X_020:149 0.771947153
150 clkbuf_8_X_020:150 0.771947153
151 clkbuf_8_X_020:151 0.771947153
152 clkbuf_8_X_020:152 0.771947153
153 clkbuf_8_X_020:153 0.771947153
154 clkbuf_8_X_020:154 0.385973577
155 clkbuf_8_X_020:155 0.771947153
156 clkbuf_8_X_020:156 0.771947153
157 clkbuf_8_X_020:157 0.771947153
158 clkbuf_8_X_020:158 0.771947153
159 clkbuf_8_X_020:159 0.771947153
160 clkbuf_8_X_020:160 0.771947153
161 clkbuf_8_X_020:161 0.771947153
162 clkbuf_8_X_020:162 0.771947153
163 clkbuf_8_X_020:163 0.771947153
164 clkbuf_8_X_020:164 0.771947153
165 clkbuf_8_X_020:165 0.771947153
166 clkbuf_8_X_020:166 0.771947153
167 clkbuf_8_X_020:167 0.771947153
168 clkbuf_8_X_020:168 0.771947153
169 clkbuf_8_X_020:169 0.771947153
170 clkbuf_8_X_020:170 0.771947153
171 clkbuf_8_X_020:171 0.385973577
172 clkbuf_8_X_020:172 0.771947153
173 clkbuf_8_X_020:173 0.771947153
174 clkbuf_8_X_020:174 0.771947153
175 clkbuf_8_X_020:175 0.771947153
176 clkbuf_8_X_020:176 0.771947153
177 clkbuf_8_X_020:177 0.771947153
178 clkbuf_8_X_020:178 0.771947153
179 clkbuf_8_X_020:179 0.771947153
180 clkbuf_8_X_020:180 0.771947153
181 clkbuf_8_X_020:181 0.771947153
182 clkbuf_8_X_020:182 0.771947153
183 clkbuf_8_X_020:183 0.771947153
184 clkbuf_8_X_020:184 0.771947153
185 clkbuf_8_X_020:185 0.771947153
186 clkbuf_8_X_020:186 0.771947153
187 clkbuf_8_X_020:187 0.771947153
188 clkbuf_8_X_020:188 0.385973577
189 clkbuf_8_X_020:189 0.771947153
190 clkbuf_8_X_020:190 0.771947153
191 clkbuf_8_X_020:191 0.771947153
192 clkbuf_8_X_020:192 0.771947153
193 clkbuf_8_X_020:193 0.771947153
194 clkbuf_8_X_020:194 0.771947153
195 clkbuf_8_X_020:195 0.771947153
196 clkbuf_8_X_020:196 0.771947153
197 clkbuf_8_X_020:197 0.771947153
198 clkbuf_8_X_020:198 0.771947153
199 clkbuf_8_X_020:199 0.771947153
200 clkbuf_8_X_020:200 0.771947153
201 clkbuf_8_X_020:201 0.771947153
202 clkbuf_8_X_020:202 0.771947153
203 clkbuf_8_X_020:203 0.771947153
204 clkbuf_8_X_020:204 0.771947153
205 clkbuf_8_X_020:205 0.385973577
206 clkbuf_8_X_020:206 0.771947153
207 clkbuf_8_X_020:207 0.771947153
208 clkbuf_8_X_020:208 0.771947153
209 clkbuf_8_X_020:209 0.771947153
210 clkbuf_8_X_020:210 0.771947153
211 clkbuf_8_X_020:211 0.771947153
212 clkbuf_8_X_020:212 0.771947153
213 clkbuf_8_X_020:213 0.771947153
214 clkbuf_8_X_020:214 0.771947153
215 clkbuf_8_X_020:215 0.771947153
216 clkbuf_8_X_020:216 0.771947153
217 clkbuf_8_X_020:217 0.771947153
218 clkbuf_8_X_020:218 0.771947153
219 clkbuf_8_X_020:219 0.771947153
220 clkbuf_8_X_020:220 0.771947153
221 clkbuf_8_X_020:221 0.771947153
222 clkbuf_8_X_020:222 0.385973577
223 clkbuf_8_X_020:223 0.771947153
224 clkbuf_8_X_020:224 0.771947153
225 clkbuf_8_X_020:225 0.771947153
226 clkbuf_8_X_020:226 0.771947153
227 clkbuf_8_X_020:227 0.771947153
228 clkbuf_8_X_020:228 0.771947153
229 clkbuf_8_X_020:229 0.771947153
230 clkbuf_8_X_020:230 0.771947153
231 clkbuf_8_X_020:231 0.771947153
232 clkbuf_8_X_020:232 0.771947153
233 clkbuf_8_X_020:233 0.771947153
234 clkbuf_8_X_020:234 0.771947153
235 clkbuf_8_X_020:235 0.771947153
236 clkbuf_8_X_020:236 0.771947153
237 clkbuf_8_X_020:237 0.771947153
238 clkbuf_8_X_020:238 0.771947153
239 clkbuf_8_X_020:239 0.385973577
240 clkbuf_8_X_020:240 0.771947153
241 clkbuf_8_X_020:241 0.771947153
242 clkbuf_8_X_020:242 0.771947153
243 clkbuf_8_X_020:243 0.771947153
244 clkbuf_8_X_020:244 0.771947153
245 clkbuf_8_X_020:245 0.771947153
246 clkbuf_8_X_020:246 0.771947153
247 clkbuf_8_X_020:247 0.771947153
248 clkbuf_8_X_020:248 0.771947153
249 clkbuf_8_X_020:249 0.771947153
250 clkbuf_8_X_020:250 0.771947153
251 clkbuf_8_X_020:251 0.771947153
252 clkbuf_8_X_020:252 0.771947153
253 clkbuf_8_X_020:253 0.771947153
254 clkbuf_8_X_020:254 0.771947153
255 clkbuf_8_X_020:255 0.771947153
256 clkbuf_8_X_020:256 0.385973577
257 clkbuf_8_X_020:257 0.771947153
258 clkbuf_8_X_020:258 0.771947153
259 clkbuf_8_X_020:259 0.771947153
260 clkbuf_8_X_020:260 0.771947153
261 clkbuf_8_X_020:261 0.771947153
262 clkbuf_8_X_020:262 0.771947153
263 clkbuf_8_X_020:263 0.771947153
264 clkbuf_8_X_020:264 0.771947153
265 clkbuf_8_X_020:265 0.771947153
266 clkbuf_8_X_020:266 0.771947153
267 clkbuf_8_X_020:267 0.771947153
268 clkbuf_8_X_020:268 0.771947153
269 clkbuf_8_X_020:269 0.771947153
270 clkbuf_8_X_020:270 0.771947153
271 clkbuf_8_X_020:271 0.771947153
272 clkbuf_8_X_020:272 0.771947153
273 clkbuf_8_X_020:273 0.385973577
274 clkbuf_8_X_020:274 0.771947153
275 clkbuf_8_X_020:275 0.771947153
276 clkbuf_8_X_020:276 0.771947153
277 clkbuf_8_X_020:277 0.771947153
278 clkbuf_8_X_020:278 0.771947153
279 clkbuf_8_X_020:279 0.771947153
280 clkbuf_8_X_020:280 0.771947153
281 clkbuf_8_X_020:281 0.771947153
282 clkbuf_8_X_020:282 0.771947153
283 clkbuf_8_X_020:283 0.771947153
284 clkbuf_8_X_020:284 0.771947153
285 clkbuf_8_X_020:285 0.771947153
286 clkbuf_8_X_020:286 0.771947153
287 clkbuf_8_X_020:287 0.771947153
288 clkbuf_8_X_020:288 0.771947153
289 clkbuf_8_X_020:289 0.771947153
290 clkbuf_8_X_020:290 0.385973577
291 clkbuf_8_X_020:291 0.771947153
292 clkbuf_8_X_020:292 0.771947153
293 clkbuf_8_X_020:293 0.771947153
294 clkbuf_8_X_020:294 0.771947153
295 clkbuf_8_X_020:295 0.771947153
296 clkbuf_8_X_020:296 0.771947153
297 clkbuf_8_X_020:297 0.771947153
298 clkbuf_8_X_020:298 0.771947153
299 clkbuf_8_X_020:299 0.771947153
300 clkbuf_8_X_020:300 0.771947153
301 clkbuf_8_X_020:301 0.771947153
302 clkbuf_8_X_020:302 0.771947153
303 clkbuf_8_X_020:303 0.771947153
304 clkbuf_8_X_020:304 0.771947153
305 clkbuf_8_X_020:305 0.771947153
306 clkbuf_8_X_020:306 0.771947153
307 clkbuf_8_X_020:307 0.385973577
308 clkbuf_8_X_020:308 0.771947153
309 clkbuf_8_X_020:309 0.771947153
310 clkbuf_8_X_020:310 0.771947153
311 clkbuf_8_X_020:311 0.771947153
312 clkbuf_8_X_020:312 0.771947153
313 clkbuf_8_X_020:313 0.771947153
314 clkbuf_8_X_020:314 0.771947153
315 clkbuf_8_X_020:315 0.771947153
316 clkbuf_8_X_020:316 0.771947153
317 clkbuf_8_X_020:317 0.771947153
318 clkbuf_8_X_020:318 0.771947153
319 clkbuf_8_X_020:319 0.771947153
320 clkbuf_8_X_020:320 0.771947153
321 clkbuf_8_X_020:321 0.771947153
322 clkbuf_8_X_020:322 0.771947153
323 clkbuf_8_X_020:323 0.771947153
324 clkbuf_8_X_020:324 0.385973577
325 clkbuf_8_X_020:325 0.771947153
326 clkbuf_8_X_020:326 0.771947153
327 clkbuf_8_X_020:327 0.771947153
328 clkbuf_8_X_020:328 0.771947153
329 clkbuf_8_X_020:329 0.771947153
330 clkbuf_8_X_020:330 0.771947153
331 clkbuf_8_X_020:331 0.771947153
332 clkbuf_8_X_020:332 0.771947153
333 clkbuf_8_X_020:333 0.771947153
334 clkbuf_8_X_020:334 0.771947153
335 clkbuf_8_X_020:335 0.771947153
336 clkbuf_8_X_020:336 0.771947153
337 clkbuf_8_X_020:337 0.771947153
338 clkbuf_8_X_020:338 0.771947153
339 clkbuf_8_X_020:339 0.771947153
340 clkbuf_8_X_020:340 0.771947153
341 clkbuf_8_X_020:341 0.385973577
342 clkbuf_8_X_020:342 0.771947153
343 clkbuf_8_X_020:343 0.771947153
344 clkbuf_8_X_020:344 0.771947153
345 clkbuf_8_X_020:345 0.771947153
346 clkbuf_8_X_020:346 0.771947153
347 clkbuf_8_X_020:347 0.771947153
348 clkbuf_8_X_020:348 0.771947153
349 clkbuf_8_X_020:349 0.771947153
350 clkbuf_8_X_020:350 0.771947153
351 clkbuf_8_X_020:351 0.771947153
352 clkbuf_8_X_020:352 0.771947153
353 clkbuf_8_X_020:353 0.771947153
354 clkbuf_8_X_020:354 0.771947153
355 clkbuf_8_X_020:355 0.771947153
356 clkbuf_8_X_020:356 0.771947153
357 clkbuf_8_X_020:357 0.771947153
358 clkbuf_8_X_020:358 0.385973577
359 clkbuf_8_X_020:359 0.771947153
360 clkbuf_8_X_020:360 0.771947153
361 clkbuf_8_X_020:361 0.771947153
362 clkbuf_8_X_020:362 0.771947153
363 clkbuf_8_X_020:363 0.771947153
364 clkbuf_8_X_020:364 0.771947153
365 clkbuf_8_X_020:365 0.771947153
366 clkbuf_8_X_020:366 0.771947153
367 clkbuf_8_X_020:367 0.771947153
368 clkbuf_8_X_020:368 0.771947153
369 clkbuf_8_X_020:369 0.771947153
370 clkbuf_8_X_020:370 0.771947153
371 clkbuf_8_X_020:371 0.771947153
372 clkbuf_8_X_020:372 0.771947153
373 clkbuf_8_X_020:373 0.771947153
374 clkbuf_8_X_020:374 0.771947153
375 clkbuf_8_X_020:375 0.385973577
376 clkbuf_8_X_020:376 0.771947153
377 clkbuf_8_X_020:377 0.771947153
378 clkbuf_8_X_020:378 0.771947153
379 clkbuf_8_X_020:379 0.771947153
380 clkbuf_8_X_020:380 0.771947153
381 clkbuf_8_X_020:381 0.771947153
382 clkbuf_8_X_020:382 0.771947153
383 clkbuf_8_X_020:383 0.771947153
384 clkbuf_8_X_020:384 0.771947153
385 clkbuf_8_X_020:385 0.771947153
386 clkbuf_8_X_020:386 0.771947153
387 clkbuf_8_X_020:387 0.771947153
388 clkbuf_8_X_020:388 0.771947153
389 clkbuf_8_X_020:389 0.771947153
390 clkbuf_8_X_020:390 0.771947153
391 clkbuf_8_X_020:391 0.771947153
392 clkbuf_8_X_020:392 0.385973577
393 clkbuf_8_X_020:393 0.771947153
394 clkbuf_8_X_020:394 0.771947153
395 clkbuf_8_X_020:395 0.771947153
396 clkbuf_8_X_020:396 0.771947153
397 clkbuf_8_X_020:397 0.771947153
398 clkbuf_8_X_020:398 0.771947153
399 clkbuf_8_X_020:399 0.771947153
400 clkbuf_8_X_020:400 0.771947153
401 clkbuf_8_X_020:401 0.771947153
402 clkbuf_8_X_020:402 0.771947153
403 clkbuf_8_X_020:403 0.771947153
404 clkbuf_8_X_020:404 0.771947153
405 clkbuf_8_X_020:405 0.771947153
406 clkbuf_8_X_020:406 0.771947153
407 clkbuf_8_X_020:407 0.771947153
408 clkbuf_8_X_020:408 0.771947153
409 clkbuf_8_X_020:409 0.385973577
410 clkbuf_8_X_020:410 0.771947153
411 clkbuf_8_X_020:411 0.771947153
412 clkbuf_8_X_020:412 0.771947153
413 clkbuf_8_X_020:413 0.771947153
414 clkbuf_8_X_020:414 0.771947153
415 clkbuf_8_X_020:415 0.771947153
416 clkbuf_8_X_020:416 0.771947153
417 clkbuf_8_X_020:417 0.771947153
418 clkbuf_8_X_020:418 0.771947153
419 clkbuf_8_X_020:419 0.771947153
420 clkbuf_8_X_020:420 0.771947153
421 clkbuf_8_X_020:421 0.771947153
422 clkbuf_8_X_020:422 0.771947153
423 clkbuf_8_X_020:423 0.771947153
424 clkbuf_8_X_020:424 0.771947153
425 clkbuf_8_X_020:425 0.771947153
426 clkbuf_8_X_020:426 0.385973577
427 clkbuf_8_X_020:427 0.771947153
428 clkbuf_8_X_020:428 0.771947153
429 clkbuf_8_X_020:429 0.771947153
430 clkbuf_8_X_020:430 0.771947153
431 clkbuf_8_X_020:431 0.771947153
432 clkbuf_8_X_020:432 0.771947153
433 clkbuf_8_X_020:433 0.771947153
434 clkbuf_8_X_020:434 0.771947153
435 clkbuf_8_X_020:435 0.771947153
436 clkbuf_8_X_020:436 0.771947153
437 clkbuf_8_X_020:437 0.771947153
438 clkbuf_8_X_020:438 0.771947153
439 clkbuf_8_X_020:439 0.771947153
440 clkbuf_8_X_020:440 0.771947153
441 clkbuf_8_X_020:441 0.771947153
442 clkbuf_8_X_020:442 0.771947153
443 clkbuf_8_X_020:443 0.385973577
444 clkbuf_8_X_020:444 0.771947153
445 clkbuf_8_X_020:445 0.771947153
446 clkbuf_8_X_020:446 0.771947153
447 clkbuf_8_X_020:447 0.771947153
448 clkbuf_8_X_020:448 0.771947153
449 clkbuf_8_X_020:449 0.771947153
450 clkbuf_8_X_020:450 0.771947153
451 clkbuf_8_X_020:451 0.771947153
452 clkbuf_8_X_020:452 0.771947153
453 clkbuf_8_X_020:453 0.771947153
454 clkbuf_8_X_020:454 0.771947153
455 clkbuf_8_X_020:455 0.771947153
456 clkbuf_8_X_020:456 0.771947153
457 clkbuf_8_X_020:457 0.771947153
458 clkbuf_8_X_020:458 0.771947153
459 clkbuf_8_X_020:459 0.771947153
460 clkbuf_8_X_020:460 0.385973577
461 clkbuf_8_X_020:461 0.771947153
462 clkbuf_8_X_020:462 0.771947153
463 clkbuf_8_X_020:463 0.771947153
464 clkbuf_8_X_020:464 0.771947153
465 clkbuf_8_X_020:465 0.771947153
466 clkbuf_8_X_020:466 0.771947153
467 clkbuf_8_X_020:467 0.771947153
468 clkbuf_8_X_020:468 0.771947153
469 clkbuf_8_X_020:469 0.771947153
470 clkbuf_8_X_020:470 0.771947153
471 clkbuf_8_X_020:471 0.771947153
472 clkbuf_8_X_020:472 0.771947153
473 clkbuf_8_X_020:473 0.771947153
474 clkbuf_8_X_020:474 0.771947153
475 clkbuf_8_X_020:475 0.771947153
476 clkbuf_8_X_020:476 0.771947153
477 clkbuf_8_X_020:477 0.385973577
478 clkbuf_8_X_020:478 0.771947153
479 clkbuf_8_X_020:479 0.771947153
480 clkbuf_8_X_020:480 0.771947153
481 clkbuf_8_X_020:481 0.771947153
482 clkbuf_8_X_020:482 0.771947153
483 clkbuf_8_X_020:483 0.771947153
484 clkbuf_8_X_020:484 0.771947153
485 clkbuf_8_X_020:485 0.771947153
486 clkbuf_8_X_020:486 0.771947153
487 clkbuf_8_X_020:487 0.771947153
488 clkbuf_8_X_020:488 0.771947153
489 clkbuf_8_X_020:489 0.771947153
490 clkbuf_8_X_020:490 0.771947153
491 clkbuf_8_X_020:491 0.771947153
492 clkbuf_8_X_020:492 0.771947153
493 clkbuf_8_X_020:493 0.771947153
494 clkbuf_8_X_020:494 0.385973577
495 clkbuf_8_X_020:495 0.771947153
496 clkbuf_8_X_020:496 0.771947153
497 clkbuf_8_X_020:497 0.771947153
498 clkbuf_8_X_020:498 0.771947153
499 clkbuf_8_X_020:499 0.771947153
500 clkbuf_8_X_020:500 0.771947153
501 clkbuf_8_X_020:501 0.771947153
502 clkbuf_8_X_020:502 0.771947153
503 clkbuf_8_X_020:503 0.771947153
504 clkbuf_8_X_020:504 0.771947153
505 clkbuf_8_X_020:505 0.771947153
506 clkbuf_8_X_020:506 0.771947153
507 clkbuf_8_X_020:507 0.771947153
508 clkbuf_8_X_020:508 0.771947153
509 clkbuf_8_X_020:509 0.771947153
510 clkbuf_8_X_020:510 0.771947153
511 clkbuf_8_X_020:511 0.385973577
512 clkbuf_8_X_020:512 0.771947153
513 clkbuf_8_X_020:513 0.771947153
514 clkbuf_8_X_020:514 0.771947153
515 clkbuf_8_X_020:515 0.771947153
516 clkbuf_8_X_020:516 0.771947153
517 clkbuf_8_X_020:517 0.771947153
518 clkbuf_8_X_020:518 0.771947153
519 clkbuf_8_X_020:519 0.771947153
520 clkbuf_8_X_020:520 0.771947153
521 clkbuf_8_X_020:521 0.771947153
522 clkbuf_8_X_020:522 0.771947153
523 clkbuf_8_X_020:523 0.771947153
524 clkbuf_8_X_020:524 0.771947153
525 clkbuf_8_X_020:525 0.771947153
526 clkbuf_8_X_020:526 0.771947153
527 clkbuf_8_X_020:527 0.771947153
528 clkbuf_8_X_020:528 0.385973577
529 clkbuf_8_X_020:529 0.771947153
530 clkbuf_8_X_020:530 0.771947153
531 clkbuf_8_X_020:531 0.771947153
532 clkbuf_8_X_020:532 0.771947153
533 clkbuf_8_X_020:533 0.771947153
534 clkbuf_8_X_020:534 0.771947153
535 clkbuf_8_X_020:535 0.771947153
536 clkbuf_8_X_020:536 0.771947153
537 clkbuf_8_X_020:537 0.771947153
538 clkbuf_8_X_020:538 0.771947153
539 clkbuf_8_X_020:539 0.771947153
540 clkbuf_8_X_020:540 0.771947153
541 clkbuf_8_X_020:541 0.771947153
542 clkbuf_8_X_020:542 0.771947153
543 clkbuf_8_X_020:543 0.771947153
544 clkbuf_8_X_020:544 0.771947153
545 clkbuf_8_X_020:545 0.385973577
*RES
1 u0:X clkbuf_8_X_020:1 0
2 clkbuf_8_X_020:1 clkbuf_8_X_020:2 8.84887944
3 clkbuf_8_X_020:2 clkbuf_8_X_020:3 8.84887944
4 clkbuf_8_X_020:3 clkbuf_8_X_020:4 8.84887944
5 clkbuf_8_X_020:4 clkbuf_8_X_020:5 8.84887944
6 clkbuf_8_X_020:5 clkbuf_8_X_020:6 8.84887944
7 clkbuf_8_X_020:6 clkbuf_8_X_020:7 8.84887944
8 clkbuf_8_X_020:7 clkbuf_8_X_020:8 8.84887944
9 clkbuf_8_X_020:8 clkbuf_8_X_020:9 8.84887944
10 clkbuf_8_X_020:9 clkbuf_8_X_020:10 8.84887944
11 clkbuf_8_X_020:10 clkbuf_8_X_020:11 8.84887944
12 clkbuf_8_X_020:11 clkbuf_8_X_020:12 8.84887944
13 clkbuf_8_X_020:12 clkbuf_8_X_020:13 8.84887944
14 clkbuf_8_X_020:13 clkbuf_8_X_020:14 8.84887944
15 clkbuf_8_X_020:14 clkbuf_8_X_020:15 8.84887944
16 clkbuf_8_X_020:15 clkbuf_8_X_020:16 8.84887944
17 clkbuf_8_X_020:16 clkbuf_8_X_020:17 8.84887944
18 clkbuf_8_X_020:17 clkbuf_8_X_020:18 8.84887944
19 clkbuf_8_X_020:18 u1:A 0
20 clkbuf_8_X_020:1 clkbuf_8_X_020:19 8.84887944
21 clkbuf_8_X_020:19 clkbuf_8_X_020:20 8.84887944
22 clkbuf_8_X_020:20 clkbuf_8_X_020:21 8.84887944
23 clkbuf_8_X_020:21 clkbuf_8_X_020:22 8.84887944
24 clkbuf_8_X_020:22 clkbuf_8_X_020:23 8.84887944
25 clkbuf_8_X_020:23 clkbuf_8_X_020:24 8.84887944
26 clkbuf_8_X_020:24 clkbuf_8_X_020:25 8.84887944
27 clkbuf_8_X_020:25 clkbuf_8_X_020:26 8.84887944
28 clkbuf_8_X_020:26 clkbuf_8_X_020:27 8.84887944
29 clkbuf_8_X_020:27 clkbuf_8_X_020:28 8.84887944
30 clkbuf_8_X_020:28 clkbuf_8_X_020:29 8.84887944
31 clkbuf_8_X_020:29 clkbuf_8_X_020:30 8.84887944
32 clkbuf_8_X_020:30 clkbuf_8_X_020:31 8.84887944
33 clkbuf_8_X_020:31 clkbuf_8_X_020:32 8.84887944
34 clkbuf_8_X_020:32 clkbuf_8_X_020:33 8.84887944
35 clkbuf_8_X_020:33 clkbuf_8_X_020:34 8.84887944
36 clkbuf_8_X_020:34 clkbuf_8_X_020:35 8.84887944
37 clkbuf_8_X_020:35 u2:A 0
38 clkbuf_8_X_020:1 clkbuf_8_X_020:36 8.84887944
39 clkbuf_8_X_020:36 clkbuf_8_X_020:37 8.84887944
40 clkbuf_8_X_020:37 clkbuf_8_X_020:38 8.84887944
41 clkbuf_8_X_020:38 clkbuf_8_X_020:39 8.84887944
42 clkbuf_8_X_020:39 clkbuf_8_X_020:40 8.84887944
43 clkbuf_8_X_020:40 clkbuf_8_X_020:41 8.84887944
44 clkbuf_8_X_020:41 clkbuf_8_X_020:42 8.84887944
45 clkbuf_8_X_020:42 clkbuf_8_X_020:43 8.84887944
46 clkbuf_8_X_020:43 clkbuf_8_X_020:44 8.84887944
47 clkbuf_8_X_020:44 clkbuf_8_X_020:45 8.84887944
48 clkbuf_8_X_020:45 clkbuf_8_X_020:46 8.84887944
49 clkbuf_8_X_020:46 clkbuf_8_X_020:47 8.84887944
50 clkbuf_8_X_020:47 clkbuf_8_X_020:48 8.84887944
51 clkbuf_8_X_020:48 clkbuf_8_X_020:49 8.84887944
52 clkbuf_8_X_020:49 clkbuf_8_X_020:50 8.84887944
53 clkbuf_8_X_020:50 clkbuf_8_X_020:51 8.84887944
54 clkbuf_8_X_020:51 clkbuf_8_X_020:52 8.84887944
55 clkbuf_8_X_020:52 u3:B 0
56 clkbuf_8_X_020:1 clkbuf_8_X_020:53 8.84887944
57 clkbuf_8_X_020:53 clkbuf_8_X_020:54 8.84887944
58 clkbuf_8_X_020:54 clkbuf_8_X_020:55 8.84887944
59 clkbuf_8_X_020:55 clkbuf_8_X_020:56 8.84887944
60 clkbuf_8_X_020:56 clkbuf_8_X_020:57 8.84887944
61 clkbuf_8_X_020:57 clkbuf_8_X_020:58 8.84887944
62 clkbuf_8_X_020:58 clkbuf_8_X_020:59 8.84887944
63 clkbuf_8_X_020:59 clkbuf_8_X_020:60 8.84887944
64 clkbuf_8_X_020:60 clkbuf_8_X_020:61 8.84887944
65 clkbuf_8_X_020:61 clkbuf_8_X_020:62 8.84887944
66 clkbuf_8_X_020:62 clkbuf_8_X_020:63 8.84887944
67 clkbuf_8_X_020:63 clkbuf_8_X_020:64 8.84887944
68 clkbuf_8_X_020:64 clkbuf_8_X_020:65 8.84887944
69 clkbuf_8_X_020:65 clkbuf_8_X_020:66 8.84887944
70 clkbuf_8_X_020:66 clkbuf_8_X_020:67 8.84887944
71 clkbuf_8_X_020:67 clkbuf_8_X_020:68 8.84887944
72 clkbuf_8_X_020:68 clkbuf_8_X_020:69 8.84887944
73 clkbuf_8_X_020:69 u4:A 0
74 clkbuf_8_X_020:1 clkbuf_8_X_020:70 8.84887944
75 clkbuf_8_X_020:70 clkbuf_8_X_020:71 8.84887944
76 clkbuf_8_X_020:71 clkbuf_8_X_020:72 8.84887944
77 clkbuf_8_X_020:72 clkbuf_8_X_020:73 8.84887944
78 clkbuf_8_X_020:73 clkbuf_8_X_020:74 8.84887944
79 clkbuf_8_X_020:74 clkbuf_8_X_020:75 8.84887944
80 clkbuf_8_X_020:75 clkbuf_8_X_020:76 8.84887944
81 clkbuf_8_X_020:76 clkbuf_8_X_020:77 8.84887944
82 clkbuf_8_X_020:77 clkbuf_8_X_020:78 8.84887944
83 clkbuf_8_X_020:78 clkbuf_8_X_020:79 8.84887944
84 clkbuf_8_X_020:79 clkbuf_8_X_020:80 8.84887944
85 clkbuf_8_X_020:80 clkbuf_8_X_020:81 8.84887944
86 clkbuf_8_X_020:81 clkbuf_8_X_020:82 8.84887944
87 clkbuf_8_X_020:82 clkbuf_8_X_020:83 8.84887944
88 clkbuf_8_X_020:83 clkbuf_8_X_020:84 8.84887944
89 clkbuf_8_X_020:84 clkbuf_8_X_020:85 8.84887944
90 clkbuf_8_X_020:85 clkbuf_8_X_020:86 8.84887944
91 clkbuf_8_X_020:86 u5:B 0
92 clkbuf_8_X_020:1 clkbuf_8_X_020:87 8.84887944
93 clkbuf_8_X_020:87 clkbuf_8_X_020:88 8.84887944
94 clkbuf_8_X_020:88 clkbuf_8_X_020:89 8.84887944
95 clkbuf_8_X_020:89 clkbuf_8_X_020:90 8.84887944
96 clkbuf_8_X_020:90 clkbuf_8_X_020:91 8.84887944
97 clkbuf_8_X_020:91 clkbuf_8_X_020:92 8.84887944
98 clkbuf_8_X_020:92 clkbuf_8_X_020:93 8.84887944
99 clkbuf_8_X_020:93 clkbuf_8_X_020:94 8.84887944
100 clkbuf_8_X_020:94 clkbuf_8_X_020:95 8.84887944
101 clkbuf_8_X_020:95 clkbuf_8_X_020:96 8.84887944
102 clkbuf_8_X_020:96 clkbuf_8_X_020:97 8.84887944
103 clkbuf_8_X_020:97 clkbuf_8_X_020:98 8.84887944
104 clkbuf_8_X_020:98 clkbuf_8_X_020:99 8.84887944
105 clkbuf_8_X_020:99 clkbuf_8_X_020:100 8.84887944
106 clkbuf_8_X_020:100 clkbuf_8_X_020:101 8.84887944
107 clkbuf_8_X_020:101 clkbuf_8_X_020:102 8.84887944
108 clkbuf_8_X_020:102 clkbuf_8_X_020:103 8.84887944
109 clkbuf_8_X_020:103 u6:A 0
110 clkbuf_8_X_020:1 clkbuf_8_X_020:104 8.84887944
111 clkbuf_8_X_020:104 clkbuf_8_X_020:105 8.84887944
112 clkbuf_8_X_020:105 clkbuf_8_X_020:106 8.84887944
113 clkbuf_8_X_020:106 clkbuf_8_X_020:107 8.84887944
114 clkbuf_8_X_020:107 clkbuf_8_X_020:108 8.84887944
115 clkbuf_8_X_020:108 clkbuf_8_X_020:109 8.84887944
116 clkbuf_8_X_020:109 clkbuf_8_X_020:110 8.84887944
117 clkbuf_8_X_020:110 clkbuf_8_X_020:111 8.84887944
118 clkbuf_8_X_020:111 clkbuf_8_X_020:112 8.84887944
119 clkbuf_8_X_020:112 clkbuf_8_X_020:113 8.84887944
120 clkbuf_8_X_020:113 clkbuf_8_X_020:114 8.84887944
121 clkbuf_8_X_020:114 clkbuf_8_X_020:115 8.84887944
122 clkbuf_8_X_020:115 clkbuf_8_X_020:116 8.84887944
123 clkbuf_8_X_020:116 clkbuf_8_X_020:117 8.84887944
124 clkbuf_8_X_020:117 clkbuf_8_X_020:118 8.84887944
125 clkbuf_8_X_020:118 clkbuf_8_X_020:119 8.84887944
126 clkbuf_8_X_020:119 clkbuf_8_X_020:120 8.84887944
127 clkbuf_8_X_020:120 u7:A 0
128 clkbuf_8_X_020:1 clkbuf_8_X_020:121 8.84887944
129 clkbuf_8_X_020:121 clkbuf_8_X_020:122 8.84887944
130 clkbuf_8_X_020:122 clkbuf_8_X_020:123 8.84887944
131 clkbuf_8_X_020:123 clkbuf_8_X_020:124 8.84887944
132 clkbuf_8_X_020:124 clkbuf_8_X_020:125 8.84887944
133 clkbuf_8_X_020:125 clkbuf_8_X_020:126 8.84887944
134 clkbuf_8_X_020:126 clkbuf_8_X_020:127 8.84887944
135 clkbuf_8_X_020:127 clkbuf_8_X_020:128 8.84887944
136 clkbuf_8_X_020:128 clkbuf_8_X_020:129 8.84887944
137 clkbuf_8_X_020:129 clkbuf_8_X_020:130 8.84887944
138 clkbuf_8_X_020:130 clkbuf_8_X_020:131 8.84887944
139 clkbuf_8_X_020:131 clkbuf_8_X_020:132 8.84887944
140 clkbuf_8_X_020:132 clkbuf_8_X_020:133 8.84887944
141 clkbuf_8_X_020:133 clkbuf_8_X_020:134 8.84887944
142 clkbuf_8_X_020:134 clkbuf_8_X_020:135 8.84887944
143 clkbuf_8_X_020:135 clkbuf_8_X_020:136 8.84887944
144 clkbuf_8_X_020:136 clkbuf_8_X_020:137 8.84887944
145 clkbuf_8_X_020:137 u8:A 0
146 clkbuf_8_X_020:1 clkbuf_8_X_020:138 8.84887944
147 clkbuf_8_X_020:138 clkbuf_8_X_020:139 8.84887944
148 clkbuf_8_X_020:139 clkbuf_8_X_020:140 8.84887944
149 clkbuf_8_X_020:140 clkbuf_8_X_020:141 8.84887944
150 clkbuf_8_X_020:141 clkbuf_8_X_020:142 8.84887944
151 clkbuf_8_X_020:142 clkbuf_8_X_020:143 8.84887944
152 clkbuf_8_X_020:143 clkbuf_8_X_020:144 8.84887944
153 clkbuf_8_X_020:144 clkbuf_8_X_020:145 8.84887944
154 clkbuf_8_X_020:145 clkbuf_8_X_020:146 8.84887944
155 clkbuf_8_X_020:146 clkbuf_8_X_020:147 8.84887944
156 clkbuf_8_X_020:147 clkbuf_8_X_020:148 8.84887944
157 clkbuf_8_X_020:148 clkbuf_8_X_020:149 8.84887944
158 clkbuf_8_X_020:149 clkbuf_8_X_020:150 8.84887944
159 clkbuf_8_X_020:150 clkbuf_8_X_020:151 8.84887944
160 clkbuf_8_X_020:151 clkbuf_8_X_020:152 8.84887944
161 clkbuf_8_X_020:152 clkbuf_8_X_020:153 8.84887944
162 clkbuf_8_X_020:153 clkbuf_8_X_020:154 8.84887944
163 clkbuf_8_X_020:154 u9:B 0
164 clkbuf_8_X_020:1 clkbuf_8_X_020:155 8.84887944
165 clkbuf_8_X_020:155 clkbuf_8_X_020:156 8.84887944
166 clkbuf_8_X_020:156 clkbuf_8_X_020:157 8.84887944
167 clkbuf_8_X_020:157 clkbuf_8_X_020:158 8.84887944
168 clkbuf_8_X_020:158 clkbuf_8_X_020:159 8.84887944
169 clkbuf_8_X_020:159 clkbuf_8_X_020:160 8.84887944
170 clkbuf_8_X_020:160 clkbuf_8_X_020:161 8.84887944
171 clkbuf_8_X_020:161 clkbuf_8_X_020:162 8.84887944
172 clkbuf_8_X_020:162 clkbuf_8_X_020:163 8.84887944
173 clkbuf_8_X_020:163 clkbuf_8_X_020:164 8.84887944
174 clkbuf_8_X_020:164 clkbuf_8_X_020:165 8.84887944
175 clkbuf_8_X_020:165 clkbuf_8_X_020:166 8.84887944
176 clkbuf_8_X_020:166 clkbuf_8_X_020:167 8.84887944
177 clkbuf_8_X_020:167 clkbuf_8_X_020:168 8.84887944
178 clkbuf_8_X_020:168 clkbuf_8_X_020:169 8.84887944
179 clkbuf_8_X_020:169 clkbuf_8_X_020:170 8.84887944
180 clkbuf_8_X_020:170 clkbuf_8_X_020:171 8.84887944
181 clkbuf_8_X_020:171 u10:A 0
182 clkbuf_8_X_020:1 clkbuf_8_X_020:172 8.84887944
183 clkbuf_8_X_020:172 clkbuf_8_X_020:173 8.84887944
184 clkbuf_8_X_020:173 clkbuf_8_X_020:174 8.84887944
185 clkbuf_8_X_020:174 clkbuf_8_X_020:175 8.84887944
186 clkbuf_8_X_020:175 clkbuf_8_X_020:176 8.84887944
187 clkbuf_8_X_020:176 clkbuf_8_X_020:177 8.84887944
188 clkbuf_8_X_020:177 clkbuf_8_X_020:178 8.84887944
189 clkbuf_8_X_020:178 clkbuf_8_X_020:179 8.84887944
190 clkbuf_8_X_020:179 clkbuf_8_X_020:180 8.84887944
191 clkbuf_8_X_020:180 clkbuf_8_X_020:181 8.84887944
192 clkbuf_8_X_020:181 clkbuf_8_X_020:182 8.84887944
193 clkbuf_8_X_020:182 clkbuf_8_X_020:183 8.84887944
194 clkbuf_8_X_020:183 clkbuf_8_X_020:184 8.84887944
195 clkbuf_8_X_020:184 clkbuf_8_X_020:185 8.84887944
196 clkbuf_8_X_020:185 clkbuf_8_X_020:186 8.84887944
197 clkbuf_8_X_020:186 clkbuf_8_X_020:187 8.84887944
198 clkbuf_8_X_020:187 clkbuf_8_X_020:188 8.84887944
199 clkbuf_8_X_020:188 u11:A 0
200 clkbuf_8_X_020:1 clkbuf_8_X_020:189 8.84887944
201 clkbuf_8_X_020:189 clkbuf_8_X_020:190 8.84887944
202 clkbuf_8_X_020:190 clkbuf_8_X_020:191 8.84887944
203 clkbuf_8_X_020:191 clkbuf_8_X_020:192 8.84887944
204 clkbuf_8_X_020:192 clkbuf_8_X_020:193 8.84887944
205 clkbuf_8_X_020:193 clkbuf_8_X_020:194 8.84887944
206 clkbuf_8_X_020:194 clkbuf_8_X_020:195 8.84887944
207 clkbuf_8_X_020:195 clkbuf_8_X_020:196 8.84887944
208 clkbuf_8_X_020:196 clkbuf_8_X_020:197 8.84887944
209 clkbuf_8_X_020:197 clkbuf_8_X_020:198 8.84887944
210 clkbuf_8_X_020:198 clkbuf_8_X_020:199 8.84887944
211 clkbuf_8_X_020:199 clkbuf_8_X_020:200 8.84887944
212 clkbuf_8_X_020:200 clkbuf_8_X_020:201 8.84887944
213 clkbuf_8_X_020:201 clkbuf_8_X_020:202 8.84887944
214 clkbuf_8_X_020:202 clkbuf_8_X_020:203 8.84887944
215 clkbuf_8_X_020:203 clkbuf_8_X_020:204 8.84887944
216 clkbuf_8_X_020:204 clkbuf_8_X_020:205 8.84887944
217 clkbuf_8_X_020:205 u12:A 0
218 clkbuf_8_X_020:1 clkbuf_8_X_020:206 8.84887944
219 clkbuf_8_X_020:206 clkbuf_8_X_020:207 8.84887944
220 clkbuf_8_X_020:207 clkbuf_8_X_020:208 8.84887944
221 clkbuf_8_X_020:208 clkbuf_8_X_020:209 8.84887944
222 clkbuf_8_X_020:209 clkbuf_8_X_020:210 8.84887944
223 clkbuf_8_X_020:210 clkbuf_8_X_020:211 8.84887944
224 clkbuf_8_X_020:211 clkbuf_8_X_020:212 8.84887944
225 clkbuf_8_X_020:212 clkbuf_8_X_020:213 8.84887944
226 clkbuf_8_X_020:213 clkbuf_8_X_020:214 8.84887944
227 clkbuf_8_X_020:214 clkbuf_8_X_020:215 8.84887944
228 clkbuf_8_X_020:215 clkbuf_8_X_020:216 8.84887944
229 clkbuf_8_X_020:216 clkbuf_8_X_020:217 8.84887944
230 clkbuf_8_X_020:217 clkbuf_8_X_020:218 8.84887944
231 clkbuf_8_X_020:218 clkbuf_8_X_020:219 8.84887944
232 clkbuf_8_X_020:219 clkbuf_8_X_020:220 8.84887944
233 clkbuf_8_X_020:220 clkbuf_8_X_020:221 8.84887944
234 clkbuf_8_X_020:221 clkbuf_8_X_020:222 8.84887944
235 clkbuf_8_X_020:222 u13:B 0
236 clkbuf_8_X_020:1 clkbuf_8_X_020:223 8.84887944
237 clkbuf_8_X_020:223 clkbuf_8_X_020:224 8.84887944
238 clkbuf_8_X_020:224 clkbuf_8_X_020:225 8.84887944
239 clkbuf_8_X_020:225 clkbuf_8_X_020:226 8.84887944
240 clkbuf_8_X_020:226 clkbuf_8_X_020:227 8.84887944
241 clkbuf_8_X_020:227 clkbuf_8_X_020:228 8.84887944
242 clkbuf_8_X_020:228 clkbuf_8_X_020:229 8.84887944
243 clkbuf_8_X_020:229 clkbuf_8_X_020:230 8.84887944
244 clkbuf_8_X_020:230 clkbuf_8_X_020:231 8.84887944
245 clkbuf_8_X_020:231 clkbuf_8_X_020:232 8.84887944
246 clkbuf_8_X_020:232 clkbuf_8_X_020:233 8.84887944
247 clkbuf_8_X_020:233 clkbuf_8_X_020:234 8.84887944
248 clkbuf_8_X_020:234 clkbuf_8_X_020:235 8.84887944
249 clkbuf_8_X_020:235 clkbuf_8_X_020:236 8.84887944
250 clkbuf_8_X_020:236 clkbuf_8_X_020:237 8.84887944
251 clkbuf_8_X_020:237 clkbuf_8_X_020:238 8.84887944
252 clkbuf_8_X_020:238 clkbuf_8_X_020:239 8.84887944
253 clkbuf_8_X_020:239 u14:B 0
254 clkbuf_8_X_020:1 clkbuf_8_X_020:240 8.84887944
255 clkbuf_8_X_020:240 clkbuf_8_X_020:241 8.84887944
256 clkbuf_8_X_020:241 clkbuf_8_X_020:242 8.84887944
257 clkbuf_8_X_020:242 clkbuf_8_X_020:243 8.84887944
258 clkbuf_8_X_020:243 clkbuf_8_X_020:244 8.84887944
259 clkbuf_8_X_020:244 clkbuf_8_X_020:245 8.84887944
260 clkbuf_8_X_020:245 clkbuf_8_X_020:246 8.84887944
261 clkbuf_8_X_020:246 clkbuf_8_X_020:247 8.84887944
262 clkbuf_8_X_020:247 clkbuf_8_X_020:248 8.84887944
263 clkbuf_8_X_020:248 clkbuf_8_X_020:249 8.84887944
264 clkbuf_8_X_020:249 clkbuf_8_X_020:250 8.84887944
265 clkbuf_8_X_020:250 clkbuf_8_X_020:251 8.84887944
266 clkbuf_8_X_020:251 clkbuf_8_X_020:252 8.84887944
267 clkbuf_8_X_020:252 clkbuf_8_X_020:253 8.84887944
268 clkbuf_8_X_020:253 clkbuf_8_X_020:254 8.84887944
269 clkbuf_8_X_020:254 clkbuf_8_X_020:255 8.84887944
270 clkbuf_8_X_020:255 clkbuf_8_X_020:256 8.84887944
271 clkbuf_8_X_020:256 u15:B 0
272 clkbuf_8_X_020:1 clkbuf_8_X_020:257 8.84887944
273 clkbuf_8_X_020:257 clkbuf_8_X_020:258 8.84887944
274 clkbuf_8_X_020:258 clkbuf_8_X_020:259 8.84887944
275 clkbuf_8_X_020:259 clkbuf_8_X_020:260 8.84887944
276 clkbuf_8_X_020:260 clkbuf_8_X_020:261 8.84887944
277 clkbuf_8_X_020:261 clkbuf_8_X_020:262 8.84887944
278 clkbuf_8_X_020:262 clkbuf_8_X_020:263 8.84887944
279 clkbuf_8_X_020:263 clkbuf_8_X_020:264 8.84887944
280 clkbuf_8_X_020:264 clkbuf_8_X_020:265 8.84887944
281 clkbuf_8_X_020:265 clkbuf_8_X_020:266 8.84887944
282 clkbuf_8_X_020:266 clkbuf_8_X_020:267 8.84887944
283 clkbuf_8_X_020:267 clkbuf_8_X_020:268 8.84887944
284 clkbuf_8_X_020:268 clkbuf_8_X_020:269 8.84887944
285 clkbuf_8_X_020:269 clkbuf_8_X_020:270 8.84887944
286 clkbuf_8_X_020:270 clkbuf_8_X_020:271 8.84887944
287 clkbuf_8_X_020:271 clkbuf_8_X_020:272 8.84887944
288 clkbuf_8_X_020:272 clkbuf_8_X_020:273 8.84887944
289 clkbuf_8_X_020:273 u16:B 0
290 clkbuf_8_X_020:1 clkbuf_8_X_020:274 8.84887944
291 clkbuf_8_X_020:274 clkbuf_8_X_020:275 8.84887944
292 clkbuf_8_X_020:275 clkbuf_8_X_020:276 8.84887944
293 clkbuf_8_X_020:276 clkbuf_8_X_020:277 8.84887944
294 clkbuf_8_X_020:277 clkbuf_8_X_020:278 8.84887944
295 clkbuf_8_X_020:278 clkbuf_8_X_020:279 8.84887944
296 clkbuf_8_X_020:279 clkbuf_8_X_020:280 8.84887944
297 clkbuf_8_X_020:280 clkbuf_8_X_020:281 8.84887944
298 clkbuf_8_X_020:281 clkbuf_8_X_020:282 8.84887944
299 clkbuf_8_X_020:282 clkbuf_8_X_020:283 8.84887944
300 clkbuf_8_X_020:283 clkbuf_8_X_020:284 8.84887944
301 clkbuf_8_X_020:284 clkbuf_8_X_020:285 8.84887944
302 clkbuf_8_X_020:285 clkbuf_8_X_020:286 8.84887944
303 clkbuf_8_X_020:286 clkbuf_8_X_020:287 8.84887944
304 clkbuf_8_X_020:287 clkbuf_8_X_020:288 8.84887944
305 clkbuf_8_X_020:288 clkbuf_8_X_020:289 8.84887944
306 clkbuf_8_X_020:289 clkbuf_8_X_020:290 8.84887944
307 clkbuf_8_X_020:290 u17:B 0
308 clkbuf_8_X_020:1 clkbuf_8_X_020:291 8.84887944
309 clkbuf_8_X_020:291 clkbuf_8_X_020:292 8.84887944
310 clkbuf_8_X_020:292 clkbuf_8_X_020:293 8.84887944
311 clkbuf_8_X_020:293 clkbuf_8_X_020:294 8.84887944
312 clkbuf_8_X_020:294 clkbuf_8_X_020:295 8.84887944
313 clkbuf_8_X_020:295 clkbuf_8_X_020:296 8.84887944
314 clkbuf_8_X_020:296 clkbuf_8_X_020:297 8.84887944
315 clkbuf_8_X_020:297 clkbuf_8_X_020:298 8.84887944
316 clkbuf_8_X_020:298 clkbuf_8_X_020:299 8.84887944
317 clkbuf_8_X_020:299 clkbuf_8_X_020:300 8.84887944
318 clkbuf_8_X_020:300 clkbuf_8_X_020:301 8.84887944
319 clkbuf_8_X_020:301 clkbuf_8_X_020:302 8.84887944
320 clkbuf_8_X_020:302 clkbuf_8_X_020:303 8.84887944
321 clkbuf_8_X_020:303 clkbuf_8_X_020:304 8.84887944
322 clkbuf_8_X_020:304 clkbuf_8_X_020:305 8.84887944
323 clkbuf_8_X_020:305 clkbuf_8_X_020:306 8.84887944
324 clkbuf_8_X_020:306 clkbuf_8_X_020:307 8.84887944
325 clkbuf_8_X_020:307 u18:A 0
326 clkbuf_8_X_020:1 clkbuf_8_X_020:308 8.84887944
327 clkbuf_8_X_020:308 clkbuf_8_X_020:309 8.84887944
328 clkbuf_8_X_020:309 clkbuf_8_X_020:310 8.84887944
329 clkbuf_8_X_020:310 clkbuf_8_X_020:311 8.84887944
330 clkbuf_8_X_020:311 clkbuf_8_X_020:312 8.84887944
331 clkbuf_8_X_020:312 clkbuf_8_X_020:313 8.84887944
332 clkbuf_8_X_020:313 clkbuf_8_X_020:314 8.84887944
333 clkbuf_8_X_020:314 clkbuf_8_X_020:315 8.84887944
334 clkbuf_8_X_020:315 clkbuf_8_X_020:316 8.84887944
335 clkbuf_8_X_020:316 clkbuf_8_X_020:317 8.84887944
336 clkbuf_8_X_020:317 clkbuf_8_X_020:318 8.84887944
337 clkbuf_8_X_020:318 clkbuf_8_X_020:319 8.84887944
338 clkbuf_8_X_020:319 clkbuf_8_X_020:320 8.84887944
339 clkbuf_8_X_020:320 clkbuf_8_X_020:321 8.84887944
340 clkbuf_8_X_020:321 clkbuf_8_X_020:322 8.84887944
341 clkbuf_8_X_020:322 clkbuf_8_X_020:323 8.84887944
342 clkbuf_8_X_020:323 clkbuf_8_X_020:324 8.84887944
343 clkbuf_8_X_020:324 u19:B 0
344 clkbuf_8_X_020:1 clkbuf_8_X_020:325 8.84887944
345 clkbuf_8_X_020:325 clkbuf_8_X_020:326 8.84887944
346 clkbuf_8_X_020:326 clkbuf_8_X_020:327 8.84887944
347 clkbuf_8_X_020:327 clkbuf_8_X_020:328 8.84887944
348 clkbuf_8_X_020:328 clkbuf_8_X_020:329 8.84887944
349 clkbuf_8_X_020:329 clkbuf_8_X_020:330 8.84887944
350 clkbuf_8_X_020:330 clkbuf_8_X_020:331 8.84887944
351 clkbuf_8_X_020:331 clkbuf_8_X_020:332 8.84887944
352 clkbuf_8_X_020:332 clkbuf_8_X_020:333 8.84887944
353 clkbuf_8_X_020:333 clkbuf_8_X_020:334 8.84887944
354 clkbuf_8_X_020:334 clkbuf_8_X_020:335 8.84887944
355 clkbuf_8_X_020:335 clkbuf_8_X_020:336 8.84887944
356 clkbuf_8_X_020:336 clkbuf_8_X_020:337 8.84887944
357 clkbuf_8_X_020:337 clkbuf_8_X_020:338 8.84887944
358 clkbuf_8_X_020:338 clkbuf_8_X_020:339 8.84887944
359 clkbuf_8_X_020:339 clkbuf_8_X_020:340 8.84887944
360 clkbuf_8_X_020:340 clkbuf_8_X_020:341 8.84887944
361 clkbuf_8_X_020:341 u20:B 0
362 clkbuf_8_X_020:1 clkbuf_8_X_020:342 8.84887944
363 clkbuf_8_X_020:342 clkbuf_8_X_020:343 8.84887944
364 clkbuf_8_X_020:343 clkbuf_8_X_020:344 8.84887944
365 clkbuf_8_X_020:344 clkbuf_8_X_020:345 8.84887944
366 clkbuf_8_X_020:345 clkbuf_8_X_020:346 8.84887944
367 clkbuf_8_X_020:346 clkbuf_8_X_020:347 8.84887944
368 clkbuf_8_X_020:347 clkbuf_8_X_020:348 8.84887944
369 clkbuf_8_X_020:348 clkbuf_8_X_020:349 8.84887944
370 clkbuf_8_X_020:349 clkbuf_8_X_020:350 8.84887944
371 clkbuf_8_X_020:350 clkbuf_8_X_020:351 8.84887944
372 clkbuf_8_X_020:351 clkbuf_8_X_020:352 8.84887944
373 clkbuf_8_X_020:352 clkbuf_8_X_020:353 8.84887944
374 clkbuf_8_X_020:353 clkbuf_8_X_020:354 8.84887944
375 clkbuf_8_X_020:354 clkbuf_8_X_020:355 8.84887944
376 clkbuf_8_X_020:355 clkbuf_8_X_020:356 8.84887944
377 clkbuf_8_X_020:356 clkbuf_8_X_020:357 8.84887944
378 clkbuf_8_X_020:357 clkbuf_8_X_020:358 8.84887944
379 clkbuf_8_X_020:358 u21:A 0
380 clkbuf_8_X_020:1 clkbuf_8_X_020:359 8.84887944
381 clkbuf_8_X_020:359 clkbuf_8_X_020:360 8.84887944
382 clkbuf_8_X_020:360 clkbuf_8_X_020:361 8.84887944
383 clkbuf_8_X_020:361 clkbuf_8_X_020:362 8.84887944
384 clkbuf_8_X_020:362 clkbuf_8_X_020:363 8.84887944
385 clkbuf_8_X_020:363 clkbuf_8_X_020:364 8.84887944
386 clkbuf_8_X_020:364 clkbuf_8_X_020:365 8.84887944
387 clkbuf_8_X_020:365 clkbuf_8_X_020:366 8.84887944
388 clkbuf_8_X_020:366 clkbuf_8_X_020:367 8.84887944
389 clkbuf_8_X_020:367 clkbuf_8_X_020:368 8.84887944
390 clkbuf_8_X_020:368 clkbuf_8_X_020:369 8.84887944
391 clkbuf_8_X_020:369 clkbuf_8_X_020:370 8.84887944
392 clkbuf_8_X_020:370 clkbuf_8_X_020:371 8.84887944
393 clkbuf_8_X_020:371 clkbuf_8_X_020:372 8.84887944
394 clkbuf_8_X_020:372 clkbuf_8_X_020:373 8.84887944
395 clkbuf_8_X_020:373 clkbuf_8_X_020:374 8.84887944
396 clkbuf_8_X_020:374 clkbuf_8_X_020:375 8.84887944
397 clkbuf_8_X_020:375 u22:B 0
398 clkbuf_8_X_020:1 clkbuf_8_X_020:376 8.84887944
399 clkbuf_8_X_020:376 clkbuf_8_X_020:377 8.84887944
400 clkbuf_8_X_020:377 clkbuf_8_X_020:378 8.84887944
401 clkbuf_8_X_020:378 clkbuf_8_X_020:379 8.84887944
402 clkbuf_8_X_020:379 clkbuf_8_X_020:380 8.84887944
403 clkbuf_8_X_020:380 clkbuf_8_X_020:381 8.84887944
404 clkbuf_8_X_020:381 clkbuf_8_X_020:382 8.84887944
405 clkbuf_8_X_020:382 clkbuf_8_X_020:383 8.84887944
406 clkbuf_8_X_020:383 clkbuf_8_X_020:384 8.84887944
407 clkbuf_8_X_020:384 clkbuf_8_X_020:385 8.84887944
408 clkbuf_8_X_020:385 clkbuf_8_X_020:386 8.84887944
409 clkbuf_8_X_020:386 clkbuf_8_X_020:387 8.84887944
410 clkbuf_8_X_020:387 clkbuf_8_X_020:388 8.84887944
411 clkbuf_8_X_020:388 clkbuf_8_X_020:389 8.84887944
412 clkbuf_8_X_020:389 clkbuf_8_X_020:390 8.84887944
413 clkbuf_8_X_020:390 clkbuf_8_X_020:391 8.84887944
414 clkbuf_8_X_020:391 clkbuf_8_X_020:392 8.84887944
415 clkbuf_8_X_020:392 u23:A 0
416 clkbuf_8_X_020:1 clkbuf_8_X_020:393 8.84887944
417 clkbuf_8_X_020:393 clkbuf_8_X_020:394 8.84887944
418 clkbuf_8_X_020:394 clkbuf_8_X_020:395 8.84887944
419 clkbuf_8_X_020:395 clkbuf_8_X_020:396 8.84887944
420 clkbuf_8_X_020:396 clkbuf_8_X_020:397 8.84887944
421 clkbuf_8_X_020:397 clkbuf_8_X_020:398 8.84887944
422 clkbuf_8_X_020:398 clkbuf_8_X_020:399 8.84887944
423 clkbuf_8_X_020:399 clkbuf_8_X_020:400 8.84887944
424 clkbuf_8_X_020:400 clkbuf_8_X_020:401 8.84887944
425 clkbuf_8_X_020:401 clkbuf_8_X_020:402 8.84887944
426 clkbuf_8_X_020:402 clkbuf_8_X_020:403 8.84887944
427 clkbuf_8_X_020:403 clkbuf_8_X_020:404 8.84887944
428 clkbuf_8_X_020:404 clkbuf_8_X_020:405 8.84887944
429 clkbuf_8_X_020:405 clkbuf_8_X_020:406 8.84887944
430 clkbuf_8_X_020:406 clkbuf_8_X_020:407 8.84887944
431 clkbuf_8_X_020:407 clkbuf_8_X_020:408 8.84887944
432 clkbuf_8_X_020:408 clkbuf_8_X_020:409 8.84887944
433 clkbuf_8_X_020:409 u24:B 0
434 clkbuf_8_X_020:1 clkbuf_8_X_020:410 8.84887944
435 clkbuf_8_X_020:410 clkbuf_8_X_020:411 8.84887944
436 clkbuf_8_X_020:411 clkbuf_8_X_020:412 8.84887944
437 clkbuf_8_X_020:412 clkbuf_8_X_020:413 8.84887944
438 clkbuf_8_X_020:413 clkbuf_8_X_020:414 8.84887944
439 clkbuf_8_X_020:414 clkbuf_8_X_020:415 8.84887944
440 clkbuf_8_X_020:415 clkbuf_8_X_020:416 8.84887944
441 clkbuf_8_X_020:416 clkbuf_8_X_020:417 8.84887944
442 clkbuf_8_X_020:417 clkbuf_8_X_020:418 8.84887944
443 clkbuf_8_X_020:418 clkbuf_8_X_020:419 8.84887944
444 clkbuf_8_X_020:419 clkbuf_8_X_020:420 8.84887944
445 clkbuf_8_X_020:420 clkbuf_8_X_020:421 8.84887944
446 clkbuf_8_X_020:421 clkbuf_8_X_020:422 8.84887944
447 clkbuf_8_X_020:422 clkbuf_8_X_020:423 8.84887944
448 clkbuf_8_X_020:423 clkbuf_8_X_020:424 8.84887944
449 clkbuf_8_X_020:424 clkbuf_8_X_020:425 8.84887944
450 clkbuf_8_X_020:425 clkbuf_8_X_020:426 8.84887944
451 clkbuf_8_X_020:426 u25:B 0
452 clkbuf_8_X_020:1 clkbuf_8_X_020:427 8.84887944
453 clkbuf_8_X_020:427 clkbuf_8_X_020:428 8.84887944
454 clkbuf_8_X_020:428 clkbuf_8_X_020:429 8.84887944
455 clkbuf_8_X_020:429 clkbuf_8_X_020:430 8.84887944
456 clkbuf_8_X_020:430 clkbuf_8_X_020:431 8.84887944
457 clkbuf_8_X_020:431 clkbuf_8_X_020:432 8.84887944
458 clkbuf_8_X_020:432 clkbuf_8_X_020:433 8.84887944
459 clkbuf_8_X_020:433 clkbuf_8_X_020:434 8.84887944
460 clkbuf_8_X_020:434 clkbuf_8_X_020:435 8.84887944
461 clkbuf_8_X_020:435 clkbuf_8_X_020:436 8.84887944
462 clkbuf_8_X_020:436 clkbuf_8_X_020:437 8.84887944
463 clkbuf_8_X_020:437 clkbuf_8_X_020:438 8.84887944
464 clkbuf_8_X_020:438 clkbuf_8_X_020:439 8.84887944
465 clkbuf_8_X_020:439 clkbuf_8_X_020:440 8.84887944
466 clkbuf_8_X_020:440 clkbuf_8_X_020:441 8.84887944
467 clkbuf_8_X_020:441 clkbuf_8_X_020:442 8.84887944
468 clkbuf_8_X_020:442 clkbuf_8_X_020:443 8.84887944
469 clkbuf_8_X_020:443 u26:A 0
470 clkbuf_8_X_020:1 clkbuf_8_X_020:444 8.84887944
471 clkbuf_8_X_020:444 clkbuf_8_X_020:445 8.84887944
472 clkbuf_8_X_020:445 clkbuf_8_X_020:446 8.84887944
473 clkbuf_8_X_020:446 clkbuf_8_X_020:447 8.84887944
474 clkbuf_8_X_020:447 clkbuf_8_X_020:448 8.84887944
475 clkbuf_8_X_020:448 clkbuf_8_X_020:449 8.84887944
476 clkbuf_8_X_020:449 clkbuf_8_X_020:450 8.84887944
477 clkbuf_8_X_020:450 clkbuf_8_X_020:451 8.84887944
478 clkbuf_8_X_020:451 clkbuf_8_X_020:452 8.84887944
479 clkbuf_8_X_020:452 clkbuf_8_X_020:453 8.84887944
480 clkbuf_8_X_020:453 clkbuf_8_X_020:454 8.84887944
481 clkbuf_8_X_020:454 clkbuf_8_X_020:455 8.84887944
482 clkbuf_8_X_020:455 clkbuf_8_X_020:456 8.84887944
483 clkbuf_8_X_020:456 clkbuf_8_X_020:457 8.84887944
484 clkbuf_8_X_020:457 clkbuf_8_X_020:458 8.84887944
485 clkbuf_8_X_020:458 clkbuf_8_X_020:459 8.84887944
486 clkbuf_8_X_020:459 clkbuf_8_X_020:460 8.84887944
487 clkbuf_8_X_020:460 u27:A 0
488 clkbuf_8_X_020:1 clkbuf_8_X_020:461 8.84887944
489 clkbuf_8_X_020:461 clkbuf_8_X_020:462 8.84887944
490 clkbuf_8_X_020:462 clkbuf_8_X_020:463 8.84887944
491 clkbuf_8_X_020:463 clkbuf_8_X_020:464 8.84887944
492 clkbuf_8_X_020:464 clkbuf_8_X_020:465 8.84887944
493 clkbuf_8_X_020:465 clkbuf_8_X_020:466 8.84887944
494 clkbuf_8_X_020:466 clkbuf_8_X_020:467 8.84887944
495 clkbuf_8_X_020:467 clkbuf_8_X_020:468 8.84887944
496 clkbuf_8_X_020:468 clkbuf_8_X_020:469 8.84887944
497 clkbuf_8_X_020:469 clkbuf_8_X_020:470 8.84887944
498 clkbuf_8_X_020:470 clkbuf_8_X_020:471 8.84887944
499 clkbuf_8_X_020:471 clkbuf_8_X_020:472 8.84887944
500 clkbuf_8_X_020:472 clkbuf_8_X_020:473 8.84887944
501 clkbuf_8_X_020:473 clkbuf_8_X_020:474 8.84887944
502 clkbuf_8_X_020:474 clkbuf_8_X_020:475 8.84887944
503 clkbuf_8_X_020:475 clkbuf_8_X_020:476 8.84887944
504 clkbuf_8_X_020:476 clkbuf_8_X_020:477 8.84887944
505 clkbuf_8_X_020:477 u28:B 0
506 clkbuf_8_X_020:1 clkbuf_8_X_020:478 8.84887944
507 clkbuf_8_X_020:478 clkbuf_8_X_020:479 8.84887944
508 clkbuf_8_X_020:479 clkbuf_8_X_020:480 8.84887944
509 clkbuf_8_X_020:480 clkbuf_8_X_020:481 8.84887944
510 clkbuf_8_X_020:481 clkbuf_8_X_020:482 8.84887944
511 clkbuf_8_X_020:482 clkbuf_8_X_020:483 8.84887944
512 clkbuf_8_X_020:483 clkbuf_8_X_020:484 8.84887944
513 clkbuf_8_X_020:484 clkbuf_8_X_020:485 8.84887944
514 clkbuf_8_X_020:485 clkbuf_8_X_020:486 8.84887944
515 clkbuf_8_X_020:486 clkbuf_8_X_020:487 8.84887944
516 clkbuf_8_X_020:487 clkbuf_8_X_020:488 8.84887944
517 clkbuf_8_X_020:488 clkbuf_8_X_020:489 8.84887944
518 clkbuf_8_X_020:489 clkbuf_8_X_020:490 8.84887944
519 clkbuf_8_X_020:490 clkbuf_8_X_020:491 8.84887944
520 clkbuf_8_X_020:491 clkbuf_8_X_020:492 8.84887944
521 clkbuf_8_X_020:492 clkbuf_8_X_020:493 8.84887944
522 clkbuf_8_X_020:493 clkbuf_8_X_020:494 8.84887944
523 clkbuf_8_X_020:494 u29:B 0
524 clkbuf_8_X_020:1 clkbuf_8_X_020:495 8.84887944
525 clkbuf_8_X_020:495 clkbuf_8_X_020:496 8.84887944
526 clkbuf_8_X_020:496 clkbuf_8_X_020:497 8.84887944
527 clkbuf_8_X_020:497 clkbuf_8_X_020:498 8.84887944
528 clkbuf_8_X_020:498 clkbuf_8_X_020:499 8.84887944
529 clkbuf_8_X_020:499 clkbuf_8_X_020:500 8.84887944
530 clkbuf_8_X_020:500 clkbuf_8_X_020:501 8.84887944
531 clkbuf_8_X_020:501 clkbuf_8_X_020:502 8.84887944
532 clkbuf_8_X_020:502 clkbuf_8_X_020:503 8.84887944
533 clkbuf_8_X_020:503 clkbuf_8_X_020:504 8.84887944
534 clkbuf_8_X_020:504 clkbuf_8_X_020:505 8.84887944
535 clkbuf_8_X_020:505 clkbuf_8_X_020:506 8.84887944
536 clkbuf_8_X_020:506 clkbuf_8_X_020:507 8.84887944
537 clkbuf_8_X_020:507 clkbuf_8_X_020:508 8.84887944
538 clkbuf_8_X_020:508 clkbuf_8_X_020:509 8.84887944
539 clkbuf_8_X_020:509 clkbuf_8_X_020:510 8.84887944
540 clkbuf_8_X_020:510 clkbuf_8_X_020:511 8.84887944
541 clkbuf_8_X_020:511 u30:B 0
542 clkbuf_8_X_020:1 clkbuf_8_X_020:512 8.84887944
543 clkbuf_8_X_020:512 clkbuf_8_X_020:513 8.84887944
544 clkbuf_8_X_020:513 clkbuf_8_X_020:514 8.84887944
545 clkbuf_8_X_020:514 clkbuf_8_X_020:515 8.84887944
546 clkbuf_8_X_020:515 clkbuf_8_X_020:516 8.84887944
547 clkbuf_8_X_020:516 clkbuf_8_X_020:517 8.84887944
548 clkbuf_8_X_020:517 clkbuf_8_X_020:518 8.84887944
549 clkbuf_8_X_020:518 clkbuf_8_X_020:519 8.84887944
550 clkbuf_8_X_020:519 clkbuf_8_X_020:520 8.84887944
551 clkbuf_8_X_020:520 clkbuf_8_X_020:521 8.84887944
552 clkbuf_8_X_020:521 clkbuf_8_X_020:522 8.84887944
553 clkbuf_8_X_020:522 clkbuf_8_X_020:523 8.84887944
554 clkbuf_8_X_020:523 clkbuf_8_X_020:524 8.84887944
555 clkbuf_8_X_020:524 clkbuf_8_X_020:525 8.84887944
556 clkbuf_8_X_020:525 clkbuf_8_X_020:526 8.84887944
557 clkbuf_8_X_020:526 clkbuf_8_X_020:527 8.84887944
558 clkbuf_8_X_020:527 clkbuf_8_X_020:528 8.84887944
559 clkbuf_8_X_020:528 u31:A 0
560 clkbuf_8_X_020:1 clkbuf_8_X_020:529 8.84887944
561 clkbuf_8_X_020:529 clkbuf_8_X_020:530 8.84887944
562 clkbuf_8_X_020:530 clkbuf_8_X_020:531 8.84887944
563 clkbuf_8_X_020:531 clkbuf_8_X_020:532 8.84887944
564 clkbuf_8_X_020:532 clkbuf_8_X_020:533 8.84887944
565 clkbuf_8_X_020:533 clkbuf_8_X_020:534 8.84887944
566 clkbuf_8_X_020:534 clkbuf_8_X_020:535 8.84887944
567 clkbuf_8_X_020:535 clkbuf_8_X_020:536 8.84887944
568 clkbuf_8_X_020:536 clkbuf_8_X_020:537 8.84887944
569 clkbuf_8_X_020:537 clkbuf_8_X_020:538 8.84887944
570 clkbuf_8_X_020:538 clkbuf_8_X_020:539 8.84887944
571 clkbuf_8_X_020:539 clkbuf_8_X_020:540 8.84887944
572 clkbuf_8_X_020:540 clkbuf_8_X_020:541 8.84887944
573 clkbuf_8_X_020:541 clkbuf_8_X_020:542 8.84887944
574 clkbuf_8_X_020:542 clkbuf_8_X_020:543 8.84887944
575 clkbuf_8_X_020:543 clkbuf_8_X_020:544 8.84887944
576 clkbuf_8_X_020:544 clkbuf_8_X_020:545 8.84887944
577 clkbuf_8_X_020:545 u32:C 0
*END
