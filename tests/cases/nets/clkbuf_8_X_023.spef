// Written by abceff nets -seed 1
// Case net clkbuf_8_X_023: clkbuf_8 X driving a chain of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_023"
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

*D_NET clkbuf_8_X_023 321.859541
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_023:1 0.388719253
2 clkbuf_8_X_023:2 0.777438505
3 clkbuf_8_X_023:3 0.777438505
4 clkbuf_8_X_023:4 0.777438505
5 clkbuf_8_X_023:5 0.777438505
6 clkbuf_8_X_023:6 0.777438505
7 clkbuf_8_X_023:7 0.777438505
8 clkbuf_8_X_023:8 0.777438505
9 clkbuf_8_X_023:9 0.777438505
10 clkbuf_8_X_023:10 0.777438505
11 clkbuf_8_X_023:11 0.777438505
12 clkbuf_8_X_023:12 0.777438505
13 clkbuf_8_X_023:13 0.777438505
14 clkbuf_8_X_023:14 0.777438505
15 clkbuf_8_X_023:15 0.777438505
16 clkbuf_8_X_023:16 0.777438505
17 clkbuf_8_X_023:17 0.777438505
18 clkbuf_8_X_023:18 0.777438505
19 clkbuf_8_X_023:19 0.777438505
20 clkbuf_8_X_023:20 0.777438505
21 clkbuf_8_X_023:21 0.777438505
22 clkbuf_8_X_023:22 0.777438505
23 clkbuf_8_X_023:23 0.777438505
24 clkbuf_8_X_023:24 0.777438505
25 clkbuf_8_X_023:25 0.777438505
26 clkbuf_8_X_023:26 0.777438505
27 clkbuf_8_X_023:27 0.777438505
28 clkbuf_8_X_023:28 0.777438505
29 clkbuf_8_X_023:29 0.777438505
30 clkbuf_8_X_023:30 0.777438505
31 clkbuf_8_X_023:31 0.777438505
32 clkbuf_8_X_023:32 0.777438505
33 clkbuf_8_X_023:33 0.777438505
34 clkbuf_8_X_023:34 0.777438505
35 clkbuf_8_X_023:35 0.777438505
36 clkbuf_8_X_023:36 0.777438505
37 clkbuf_8_X_023:37 0.777438505
38 clkbuf_8_X_023:38 0.777438505
39 clkbuf_8_X_023:39 0.777438505
40 clkbuf_8_X_023:40 0.777438505
41 clkbuf_8_X_023:41 0.777438505
42 clkbuf_8_X_023:42 0.777438505
43 clkbuf_8_X_023:43 0.777438505
44 clkbuf_8_X_023:44 0.777438505
45 clkbuf_8_X_023:45 0.777438505
46 clkbuf_8_X_023:46 0.777438505
47 clkbuf_8_X_023:47 0.777438505
48 clkbuf_8_X_023:48 0.777438505
49 clkbuf_8_X_023:49 0.777438505
50 clkbuf_8_X_023:50 0.777438505
51 clkbuf_8_X_023:51 0.777438505
52 clkbuf_8_X_023:52 0.777438505
53 clkbuf_8_X_023:53 0.777438505
54 clkbuf_8_X_023:54 0.777438505
55 clkbuf_8_X_023:55 0.777438505
56 clkbuf_8_X_023:56 0.777438505
57 clkbuf_8_X_023:57 0.777438505
58 clkbuf_8_X_023:58 0.777438505
59 clkbuf_8_X_023:59 0.777438505
60 clkbuf_8_X_023:60 0.777438505
61 clkbuf_8_X_023:61 0.777438505
62 clkbuf_8_X_023:62 0.777438505
63 clkbuf_8_X_023:63 0.777438505
64 clkbuf_8_X_023:64 0.777438505
65 clkbuf_8_X_023:65 0.777438505
66 clkbuf_8_X_023:66 0.777438505
67 clkbuf_8_X_023:67 0.777438505
68 clkbuf_8_X_023:68 0.777438505
69 clkbuf_8_X_023:69 0.777438505
70 clkbuf_8_X_023:70 0.777438505
71 clkbuf_8_X_023:71 0.777438505
72 clkbuf_8_X_023:72 0.777438505
73 clkbuf_8_X_023:73 0.777438505
74 clkbuf_8_X_023:74 0.777438505
75 clkbuf_8_X_023:75 0.777438505
76 clkbuf_8_X_023:76 0.777438505
77 clkbuf_8_X_023:77 0.777438505
78 clkbuf_8_X_023:78 0.777438505
79 clkbuf_8_X_023:79 0.777438505
80 clkbuf_8_X_023:80 0.777438505
81 clkbuf_8_X_023:81 0.777438505
82 clkbuf_8_X_023:82 0.777438505
83 clkbuf_8_X_023:83 0.777438505
84 clkbuf_8_X_023:84 0.777438505
85 clkbuf_8_X_023:85 0.777438505
86 clkbuf_8_X_023:86 0.777438505
87 clkbuf_8_X_023:87 0.777438505
88 clkbuf_8_X_023:88 0.777438505
89 clkbuf_8_X_023:89 0.777438505
90 clkbuf_8_X_023:90 0.777438505
91 clkbuf_8_X_023:91 0.777438505
92 clkbuf_8_X_023:92 0.777438505
93 clkbuf_8_X_023:93 0.777438505
94 clkbuf_8_X_023:94 0.777438505
95 clkbuf_8_X_023:95 0.777438505
96 clkbuf_8_X_023:96 0.777438505
97 clkbuf_8_X_023:97 0.777438505
98 clkbuf_8_X_023:98 0.777438505
99 clkbuf_8_X_023:99 0.777438505
100 clkbuf_8_X_023:100 0.777438505
101 clkbuf_8_X_023:101 0.777438505
102 clkbuf_8_X_023:102 0.777438505
103 clkbuf_8_X_023:103 0.777438505
104 clkbuf_8_X_023:104 0.777438505
105 clkbuf_8_X_023:105 0.777438505
106 clkbuf_8_X_023:106 0.777438505
107 clkbuf_8_X_023:107 0.777438505
108 clkbuf_8_X_023:108 0.777438505
109 clkbuf_8_X_023:109 0.777438505
110 clkbuf_8_X_023:110 0.777438505
111 clkbuf_8_X_023:111 0.777438505
112 clkbuf_8_X_023:112 0.777438505
113 clkbuf_8_X_023:113 0.777438505
114 clkbuf_8_X_023:114 0.777438505
115 clkbuf_8_X_023:115 0.777438505
116 clkbuf_8_X_023:116 0.777438505
117 clkbuf_8_X_023:117 0.777438505
118 clkbuf_8_X_023:118 0.777438505
119 clkbuf_8_X_023:119 0.777438505
120 clkbuf_8_X_023:120 0.777438505
121 clkbuf_8_X_023:121 0.777438505
122 clkbuf_8_X_023:122 0.777438505
123 clkbuf_8_X_023:123 0.777438505
124 clkbuf_8_X_023:124 0.777438505
125 clkbuf_8_X_023:125 0.777438505
126 clkbuf_8_X_023:126 0.777438505
127 clkbuf_8_X_023:127 0.777438505
128 clkbuf_8_X_023:128 0.777438505
129 clkbuf_8_X_023:129 0.777438505
130 clkbuf_8_X_023:130 0.777438505
131 clkbuf_8_X_023:131 0.777438505
132 clkbuf_8_X_023:132 0.777438505
133 clkbuf_8_X_023:133 0.777438505
134 clkbuf_8_X_023:134 0.777438505
135 clkbuf_8_X_023:135 0.777438505
136 clkbuf_8_X_023:136 0.777438505
137 clkbuf_8_X_023:137 0.777438505
138 clkbuf_8_X_023:138 0.777438505
139 clkbuf_8_X_023:139 0.777438505
140 clkbuf_8_X_023:140 0.777438505
141 clkbuf_8_X_023:141 0.777438505
142 clkbuf_8_X_023:142 0.777438505
143 clkbuf_8_X_023:143 0.777438505
144 clkbuf_8_X_023:144 0.777438505
145 clkbuf_8_X_023:145 0.777438505
146 clkbuf_8_X_023:146 0.777438505
147 clkbuf_8_X_023:147 0.777438505
148 clkbuf_8_X_023:148 0.777438505
149 clkbuf_8_X_023:149 0.777438505
150 clkbuf_8_X_023:150 0.777438505
151 clkbuf_8_X_023:151 0.777438505
152 clkbuf_8_X_023:152 0.777438505
153 clkbuf_8_X_023:153 0.777438505
154 clkbuf_8_X_023:154 0.777438505
155 clkbuf_8_X_023:155 0.777438505
156 clkbuf_8_X_023:156 0.777438505
157 clkbuf_8_X_023:157 0.777438505
158 clkbuf_8_X_023:158 0.777438505
159 clkbuf_8_X_023:159 0.777438505
160 clkbuf_8_X_023:160 0.777438505
161 clkbuf_8_X_023:161 0.777438505
162 clkbuf_8_X_023:162 0.777438505
163 clkbuf_8_X_023:163 0.777438505
164 clkbuf_8_X_023:164 0.777438505
165 clkbuf_8_X_023:165 0.777438505
166 clkbuf_8_X_023:166 0.777438505
167 clkbuf_8_X_023:167 0.777438505
168 clkbuf_8_X_023:168 0.777438505
169 clkbuf_8_X_023:169 0.777438505
170 clkbuf_8_X_023:170 0.777438505
171 clkbuf_8_X_023:171 0.777438505
172 clkbuf_8_X_023:172 0.777438505
173 clkbuf_8_X_023:173 0.777438505
174 clkbuf_8_X_023:174 0.777438505
175 clkbuf_8_X_023:175 0.777438505
176 clkbuf_8_X_023:176 0.777438505
177 clkbuf_8_X_023:177 0.777438505
178 clkbuf_8_X_023:178 0.777438505
179 clkbuf_8_X_023:179 0.777438505
180 clkbuf_8_X_023:180 0.777438505
181 clkbuf_8_X_023:181 0.777438505
182 clkbuf_8_X_023:182 0.777438505
183 clkbuf_8_X_023:183 0.777438505
184 clkbuf_8_X_023:184 0.777438505
185 clkbuf_8_X_023:185 0.777438505
186 clkbuf_8_X_023:186 0.777438505
187 clkbuf_8_X_023:187 0.777438505
188 clkbuf_8_X_023:188 0.777438505
189 clkbuf_8_X_023:189 0.777438505
190 clkbuf_8_X_023:190 0.777438505
191 clkbuf_8_X_023:191 0.777438505
192 clkbuf_8_X_023:192 0.777438505
193 clkbuf_8_X_023:193 0.777438505
194 clkbuf_8_X_023:194 0.777438505
195 clkbuf_8_X_023:195 0.777438505
196 clkbuf_8_X_023:196 0.777438505
197 clkbuf_8_X_023:197 0.777438505
198 clkbuf_8_X_023:198 0.777438505
199 clkbuf_8_X_023:199 0.777438505
200 clkbuf_8_X_023:200 0.777438505
201 clkbuf_8_X_023:201 0.777438505
202 clkbuf_8_X_023:202 0.777438505
203 clkbuf_8_X_023:203 0.777438505
204 clkbuf_8_X_023:204 0.777438505
205 clkbuf_8_X_023:205 0.777438505
206 clkbuf_8_X_023:206 0.777438505
207 clkbuf_8_X_023:207 0.777438505
208 clkbuf_8_X_023:208 0.777438505
209 clkbuf_8_X_023:209 0.777438505
210 clkbuf_8_X_023:210 0.777438505
211 clkbuf_8_X_023:211 0.777438505
212 clkbuf_8_X_023:212 0.777438505
213 clkbuf_8_X_023:213 0.777438505
214 clkbuf_8_X_023:214 0.777438505
215 clkbuf_8_X_023:215 0.777438505
216 clkbuf_8_X_023:216 0.777438505
217 clkbuf_8_X_023:217 0.777438505
218 clkbuf_8_X_023:218 0.777438505
219 clkbuf_8_X_023:219 0.777438505
220 clkbuf_8_X_023:220 0.777438505
221 clkbuf_8_X_023:221 0.777438505
222 clkbuf_8_X_023:222 0.777438505
223 clkbuf_8_X_023:223 0.777438505
224 clkbuf_8_X_023:224 0.777438505
225 clkbuf_8_X_023:225 0.777438505
226 clkbuf_8_X_023:226 0.777438505
227 clkbuf_8_X_023:227 0.777438505
228 clkbuf_8_X_023:228 0.777438505
229 clkbuf_8_X_023:229 0.777438505
230 clkbuf_8_X_023:230 0.777438505
231 clkbuf_8_X_023:231 0.777438505
232 clkbuf_8_X_023:232 0.777438505
233 clkbuf_8_X_023:233 0.777438505
234 clkbuf_8_X_023:234 0.777438505
235 clkbuf_8_X_023:235 0.777438505
236 clkbuf_8_X_023:236 0.777438505
237 clkbuf_8_X_023:237 0.777438505
238 clkbuf_8_X_023:238 0.777438505
239 clkbuf_8_X_023:239 0.777438505
240 clkbuf_8_X_023:240 0.777438505
241 clkbuf_8_X_023:241 0.777438505
242 clkbuf_8_X_023:242 0.777438505
243 clkbuf_8_X_023:243 0.777438505
244 clkbuf_8_X_023:244 0.777438505
245 clkbuf_8_X_023:245 0.777438505
246 clkbuf_8_X_023:246 0.777438505
247 clkbuf_8_X_023:247 0.777438505
248 clkbuf_8_X_023:248 0.777438505
249 clkbuf_8_X_023:249 0.777438505
250 clkbuf_8_X_023:250 0.777438505
251 clkbuf_8_X_023:251 0.777438505
252 clkbuf_8_X_023:252 0.777438505
253 clkbuf_8_X_023:253 0.777438505
254 clkbuf_8_X_023:254 0.777438505
255 clkbuf_8_X_023:255 0.777438505
256 clkbuf_8_X_023:256 0.777438505
257 clkbuf_8_X_023:257 0.777438505
258 clkbuf_8_X_023:258 0.777438505
259 clkbuf_8_X_023:259 0.777438505
260 clkbuf_8_X_023:260 0.777438505
261 clkbuf_8_X_023:261 0.777438505
262 clkbuf_8_X_023:262 0.777438505
263 clkbuf_8_X_023:263 0.777438505
264 clkbuf_8_X_023:264 0.777438505
265 clkbuf_8_X_023:265 0.777438505
266 clkbuf_8_X_023:266 0.777438505
267 clkbuf_8_X_023:267 0.777438505
268 clkbuf_8_X_023:268 0.777438505
269 clkbuf_8_X_023:269 0.777438505
270 clkbuf_8_X_023:270 0.777438505
271 clkbuf_8_X_023:271 0.777438505
272 clkbuf_8_X_023:272 0.777438505
273 clkbuf_8_X_023:273 0.777438505
274 clkbuf_8_X_023:274 0.777438505
275 clkbuf_8_X_023:275 0.777438505
276 clkbuf_8_X_023:276 0.777438505
277 clkbuf_8_X_023:277 0.777438505
278 clkbuf_8_X_023:278 0.777438505
279 clkbuf_8_X_023:279 0.777438505
280 clkbuf_8_X_023:280 0.777438505
281 clkbuf_8_X_023:281 0.777438505
282 clkbuf_8_X_023:282 0.777438505
283 clkbuf_8_X_023:283 0.777438505
284 clkbuf_8_X_023:284 0.777438505
285 clkbuf_8_X_023:285 0.777438505
286 clkbuf_8_X_023:286 0.777438505
287 clkbuf_8_X_023:287 0.777438505
288 clkbuf_8_X_023:288 0.777438505
289 clkbuf_8_X_023:289 0.777438505
290 clkbuf_8_X_023:290 0.777438505
291 clkbuf_8_X_023:291 0.777438505
292 clkbuf_8_X_023:292 0.777438505
293 clkbuf_8_X_023:293 0.777438505
294 clkbuf_8_X_023:294 0.777438505
295 clkbuf_8_X_023:295 0.777438505
296 clkbuf_8_X_023:296 0.777438505
297 clkbuf_8_X_023:297 0.777438505
298 clkbuf_8_X_023:298 0.777438505
299 clkbuf_8_X_023:299 0.777438505
300 clkbuf_8_X_023:300 0.777438505
301 clkbuf_8_X_023:301 0.777438505
302 clkbuf_8_X_023:302 0.777438505
303 clkbuf_8_X_023:303 0.777438505
304 clkbuf_8_X_023:304 0.777438505
305 clkbuf_8_X_023:305 0.777438505
306 clkbuf_8_X_023:306 0.777438505
307 clkbuf_8_X_023:307 0.777438505
308 clkbuf_8_X_023:308 0.777438505
309 clkbuf_8_X_023:309 0.777438505
310 clkbuf_8_X_023:310 0.777438505
311 clkbuf_8_X_023:311 0.777438505
312 clkbuf_8_X_023:312 0.777438505
313 clkbuf_8_X_023:313 0.777438505
314 clkbuf_8_X_023:314 0.777438505
315 clkbuf_8_X_023:315 0.777438505
316 clkbuf_8_X_023:316 0.777438505
317 clkbuf_8_X_023:317 0.777438505
318 clkbuf_8_X_023:318 0.777438505
319 clkbuf_8_X_023:319 0.777438505
320 clkbuf_8_X_023:320 0.777438505
321 clkbuf_8_X_023:321 0.777438505
322 clkbuf_8_X_023:322 0.777438505
323 clkbuf_8_X_023:323 0.777438505
324 clkbuf_8_X_023:324 0.777438505
325 clkbuf_8_X_023:325 0.777438505
326 clkbuf_8_X_023:326 0.777438505
327 clkbuf_8_X_023:327 0.777438505
328 clkbuf_8_X_023:328 0.777438505
329 clkbuf_8_X_023:329 0.777438505
330 clkbuf_8_X_023:330 0.777438505
331 clkbuf_8_X_023:331 0.777438505
332 clkbuf_8_X_023:332 0.777438505
333 clkbuf_8_X_023:333 0.777438505
334 clkbuf_8_X_023:334 0.777438505
335 clkbuf_8_X_023:335 0.777438505
336 clkbuf_8_X_023:336 0.777438505
337 clkbuf_8_X_023:337 0.777438505
338 clkbuf_8_X_023:338 0.777438505
339 clkbuf_8_X_023:339 0.777438505
340 clkbuf_8_X_023:340 0.777438505
341 clkbuf_8_X_023:341 0.777438505
342 clkbuf_8_X_023:342 0.777438505
343 clkbuf_8_X_023:343 0.777438505
344 clkbuf_8_X_023:344 0.777438505
345 clkbuf_8_X_023:345 0.777438505
346 clkbuf_8_X_023:346 0.777438505
347 clkbuf_8_X_023:347 0.777438505
348 clkbuf_8_X_023:348 0.777438505
349 clkbuf_8_X_023:349 0.777438505
350 clkbuf_8_X_023:350 0.777438505
351 clkbuf_8_X_023:351 0.777438505
352 clkbuf_8_X_023:352 0.777438505
353 clkbuf_8_X_023:353 0.777438505
354 clkbuf_8_X_023:354 0.777438505
355 clkbuf_8_X_023:355 0.777438505
356 clkbuf_8_X_023:356 0.777438505
357 clkbuf_8_X_023:357 0.777438505
358 clkbuf_8_X_023:358 0.777438505
359 clkbuf_8_X_023:359 0.777438505
360 clkbuf_8_X_023:360 0.777438505
361 clkbuf_8_X_023:361 0.777438505
362 clkbuf_8_X_023:362 0.777438505
363 clkbuf_8_X_023:363 0.777438505
364 clkbuf_8_X_023:364 0.777438505
365 clkbuf_8_X_023:365 0.777438505
366 clkbuf_8_X_023:366 0.777438505
367 clkbuf_8_X_023:367 0.777438505
368 clkbuf_8_X_023:368 0.777438505
369 clkbuf_8_X_023:369 0.777438505
370 clkbuf_8_X_023:370 0.777438505
371 clkbuf_8_X_023:371 0.777438505
372 clkbuf_8_X_023:372 0.777438505
373 clkbuf_8_X_023:373 0.777438505
374 clkbuf_8_X_023:374 0.777438505
375 clkbuf_8_X_023:375 0.777438505
376 clkbuf_8_X_023:376 0.777438505
377 clkbuf_8_X_023:377 0.777438505
378 clkbuf_8_X_023:378 0.777438505
379 clkbuf_8_X_023:379 0.777438505
380 clkbuf_8_X_023:380 0.777438505
381 clkbuf_8_X_023:381 0.777438505
382 clkbuf_8_X_023:382 0.777438505
383 clkbuf_8_X_023:383 0.777438505
384 clkbuf_8_X_023:384 0.777438505
385 clkbuf_8_X_023:385 0.777438505
386 clkbuf_8_X_023:386 0.777438505
387 clkbuf_8_X_023:387 0.777438505
388 clkbuf_8_X_023:388 0.777438505
389 clkbuf_8_X_023:389 0.777438505
390 clkbuf_8_X_023:390 0.777438505
391 clkbuf_8_X_023:391 0.777438505
392 clkbuf_8_X_023:392 0.777438505
393 clkbuf_8_X_023:393 0.777438505
394 clkbuf_8_X_023:394 0.777438505
395 clkbuf_8_X_023:395 0.777438505
396 clkbuf_8_X_023:396 0.777438505
397 clkbuf_8_X_023:397 0.777438505
398 clkbuf_8_X_023:398 0.777438505
399 clkbuf_8_X_023:399 0.777438505
400 clkbuf_8_X_023:400 0.777438505
401 clkbuf_8_X_023:401 0.777438505
402 clkbuf_8_X_023:402 0.777438505
403 clkbuf_8_X_023:403 0.777438505
404 clkbuf_8_X_023:404 0.777438505
405 clkbuf_8_X_023:405 0.777438505
406 clkbuf_8_X_023:406 0.777438505
407 clkbuf_8_X_023:407 0.777438505
408 clkbuf_8_X_023:408 0.777438505
409 clkbuf_8_X_023:409 0.777438505
410 clkbuf_8_X_023:410 0.777438505
411 clkbuf_8_X_023:411 0.777438505
412 clkbuf_8_X_023:412 0.777438505
413 clkbuf_8_X_023:413 0.777438505
414 clkbuf_8_X_023:414 0.777438505
415 clkbuf_8_X_023:415 0.388719253
*RES
1 u0:X clkbuf_8_X_023:1 0
2 clkbuf_8_X_023:1 clkbuf_8_X_023:2 8.91182716
3 clkbuf_8_X_023:2 clkbuf_8_X_023:3 8.91182716
4 clkbuf_8_X_023:3 clkbuf_8_X_023:4 8.91182716
5 clkbuf_8_X_023:4 clkbuf_8_X_023:5 8.91182716
6 clkbuf_8_X_023:5 clkbuf_8_X_023:6 8.91182716
7 clkbuf_8_X_023:6 clkbuf_8_X_023:7 8.91182716
8 clkbuf_8_X_023:7 clkbuf_8_X_023:8 8.91182716
9 clkbuf_8_X_023:8 clkbuf_8_X_023:9 8.91182716
10 clkbuf_8_X_023:9 clkbuf_8_X_023:10 8.91182716
11 clkbuf_8_X_023:10 clkbuf_8_X_023:11 8.91182716
12 clkbuf_8_X_023:11 clkbuf_8_X_023:12 8.91182716
13 clkbuf_8_X_023:12 clkbuf_8_X_023:13 8.91182716
14 clkbuf_8_X_023:13 clkbuf_8_X_023:14 8.91182716
15 clkbuf_8_X_023:14 clkbuf_8_X_023:15 8.91182716
16 clkbuf_8_X_023:15 clkbuf_8_X_023:16 8.91182716
17 clkbuf_8_X_023:16 clkbuf_8_X_023:17 8.91182716
18 clkbuf_8_X_023:17 clkbuf_8_X_023:18 8.91182716
19 clkbuf_8_X_023:18 clkbuf_8_X_023:19 8.91182716
20 clkbuf_8_X_023:19 clkbuf_8_X_023:20 8.91182716
21 clkbuf_8_X_023:20 clkbuf_8_X_023:21 8.91182716
22 clkbuf_8_X_023:21 clkbuf_8_X_023:22 8.91182716
23 clkbuf_8_X_023:22 clkbuf_8_X_023:23 8.91182716
24 clkbuf_8_X_023:23 clkbuf_8_X_023:24 8.91182716
25 clkbuf_8_X_023:24 clkbuf_8_X_023:25 8.91182716
26 clkbuf_8_X_023:25 clkbuf_8_X_023:26 8.91182716
27 clkbuf_8_X_023:26 clkbuf_8_X_023:27 8.91182716
28 clkbuf_8_X_023:27 clkbuf_8_X_023:28 8.91182716
29 clkbuf_8_X_023:28 clkbuf_8_X_023:29 8.91182716
30 clkbuf_8_X_023:29 clkbuf_8_X_023:30 8.91182716
31 clkbuf_8_X_023:30 clkbuf_8_X_023:31 8.91182716
32 clkbuf_8_X_023:31 clkbuf_8_X_023:32 8.91182716
33 clkbuf_8_X_023:32 clkbuf_8_X_023:33 8.91182716
34 clkbuf_8_X_023:33 clkbuf_8_X_023:34 8.91182716
35 clkbuf_8_X_023:34 clkbuf_8_X_023:35 8.91182716
36 clkbuf_8_X_023:35 clkbuf_8_X_023:36 8.91182716
37 clkbuf_8_X_023:36 clkbuf_8_X_023:37 8.91182716
38 clkbuf_8_X_023:37 clkbuf_8_X_023:38 8.91182716
39 clkbuf_8_X_023:38 clkbuf_8_X_023:39 8.91182716
40 clkbuf_8_X_023:39 clkbuf_8_X_023:40 8.91182716
41 clkbuf_8_X_023:40 clkbuf_8_X_023:41 8.91182716
42 clkbuf_8_X_023:41 clkbuf_8_X_023:42 8.91182716
43 clkbuf_8_X_023:42 clkbuf_8_X_023:43 8.91182716
44 clkbuf_8_X_023:43 clkbuf_8_X_023:44 8.91182716
45 clkbuf_8_X_023:44 clkbuf_8_X_023:45 8.91182716
46 clkbuf_8_X_023:45 clkbuf_8_X_023:46 8.91182716
47 clkbuf_8_X_023:46 clkbuf_8_X_023:47 8.91182716
48 clkbuf_8_X_023:47 clkbuf_8_X_023:48 8.91182716
49 clkbuf_8_X_023:48 clkbuf_8_X_023:49 8.91182716
50 clkbuf_8_X_023:49 clkbuf_8_X_023:50 8.91182716
51 clkbuf_8_X_023:50 clkbuf_8_X_023:51 8.91182716
52 clkbuf_8_X_023:51 clkbuf_8_X_023:52 8.91182716
53 clkbuf_8_X_023:52 clkbuf_8_X_023:53 8.91182716
54 clkbuf_8_X_023:53 clkbuf_8_X_023:54 8.91182716
55 clkbuf_8_X_023:54 clkbuf_8_X_023:55 8.91182716
56 clkbuf_8_X_023:55 clkbuf_8_X_023:56 8.91182716
57 clkbuf_8_X_023:56 clkbuf_8_X_023:57 8.91182716
58 clkbuf_8_X_023:57 clkbuf_8_X_023:58 8.91182716
59 clkbuf_8_X_023:58 clkbuf_8_X_023:59 8.91182716
60 clkbuf_8_X_023:59 clkbuf_8_X_023:60 8.91182716
61 clkbuf_8_X_023:60 clkbuf_8_X_023:61 8.91182716
62 clkbuf_8_X_023:61 clkbuf_8_X_023:62 8.91182716
63 clkbuf_8_X_023:62 clkbuf_8_X_023:63 8.91182716
64 clkbuf_8_X_023:63 clkbuf_8_X_023:64 8.91182716
65 clkbuf_8_X_023:64 clkbuf_8_X_023:65 8.91182716
66 clkbuf_8_X_023:65 clkbuf_8_X_023:66 8.91182716
67 clkbuf_8_X_023:66 clkbuf_8_X_023:67 8.91182716
68 clkbuf_8_X_023:67 clkbuf_8_X_023:68 8.91182716
69 clkbuf_8_X_023:68 clkbuf_8_X_023:69 8.91182716
70 clkbuf_8_X_023:69 clkbuf_8_X_023:70 8.91182716
71 clkbuf_8_X_023:70 clkbuf_8_X_023:71 8.91182716
72 clkbuf_8_X_023:71 clkbuf_8_X_023:72 8.91182716
73 clkbuf_8_X_023:72 clkbuf_8_X_023:73 8.91182716
74 clkbuf_8_X_023:73 clkbuf_8_X_023:74 8.91182716
75 clkbuf_8_X_023:74 clkbuf_8_X_023:75 8.91182716
76 clkbuf_8_X_023:75 clkbuf_8_X_023:76 8.91182716
77 clkbuf_8_X_023:76 clkbuf_8_X_023:77 8.91182716
78 clkbuf_8_X_023:77 clkbuf_8_X_023:78 8.91182716
79 clkbuf_8_X_023:78 clkbuf_8_X_023:79 8.91182716
80 clkbuf_8_X_023:79 clkbuf_8_X_023:80 8.91182716
81 clkbuf_8_X_023:80 clkbuf_8_X_023:81 8.91182716
82 clkbuf_8_X_023:81 clkbuf_8_X_023:82 8.91182716
83 clkbuf_8_X_023:82 clkbuf_8_X_023:83 8.91182716
84 clkbuf_8_X_023:83 clkbuf_8_X_023:84 8.91182716
85 clkbuf_8_X_023:84 clkbuf_8_X_023:85 8.91182716
86 clkbuf_8_X_023:85 clkbuf_8_X_023:86 8.91182716
87 clkbuf_8_X_023:86 clkbuf_8_X_023:87 8.91182716
88 clkbuf_8_X_023:87 clkbuf_8_X_023:88 8.91182716
89 clkbuf_8_X_023:88 clkbuf_8_X_023:89 8.91182716
90 clkbuf_8_X_023:89 clkbuf_8_X_023:90 8.91182716
91 clkbuf_8_X_023:90 clkbuf_8_X_023:91 8.91182716
92 clkbuf_8_X_023:91 clkbuf_8_X_023:92 8.91182716
93 clkbuf_8_X_023:92 clkbuf_8_X_023:93 8.91182716
94 clkbuf_8_X_023:93 clkbuf_8_X_023:94 8.91182716
95 clkbuf_8_X_023:94 clkbuf_8_X_023:95 8.91182716
96 clkbuf_8_X_023:95 clkbuf_8_X_023:96 8.91182716
97 clkbuf_8_X_023:96 clkbuf_8_X_023:97 8.91182716
98 clkbuf_8_X_023:97 clkbuf_8_X_023:98 8.91182716
99 clkbuf_8_X_023:98 clkbuf_8_X_023:99 8.91182716
100 clkbuf_8_X_023:99 clkbuf_8_X_023:100 8.91182716
101 clkbuf_8_X_023:100 clkbuf_8_X_023:101 8.91182716
102 clkbuf_8_X_023:101 clkbuf_8_X_023:102 8.91182716
103 clkbuf_8_X_023:102 clkbuf_8_X_023:103 8.91182716
104 clkbuf_8_X_023:103 clkbuf_8_X_023:104 8.91182716
105 clkbuf_8_X_023:104 clkbuf_8_X_023:105 8.91182716
106 clkbuf_8_X_023:105 clkbuf_8_X_023:106 8.91182716
107 clkbuf_8_X_023:106 clkbuf_8_X_023:107 8.91182716
108 clkbuf_8_X_023:107 clkbuf_8_X_023:108 8.91182716
109 clkbuf_8_X_023:108 clkbuf_8_X_023:109 8.91182716
110 clkbuf_8_X_023:109 clkbuf_8_X_023:110 8.91182716
111 clkbuf_8_X_023:110 clkbuf_8_X_023:111 8.91182716
112 clkbuf_8_X_023:111 clkbuf_8_X_023:112 8.91182716
113 clkbuf_8_X_023:112 clkbuf_8_X_023:113 8.91182716
114 clkbuf_8_X_023:113 clkbuf_8_X_023:114 8.91182716
115 clkbuf_8_X_023:114 clkbuf_8_X_023:115 8.91182716
116 clkbuf_8_X_023:115 clkbuf_8_X_023:116 8.91182716
117 clkbuf_8_X_023:116 clkbuf_8_X_023:117 8.91182716
118 clkbuf_8_X_023:117 clkbuf_8_X_023:118 8.91182716
119 clkbuf_8_X_023:118 clkbuf_8_X_023:119 8.91182716
120 clkbuf_8_X_023:119 clkbuf_8_X_023:120 8.91182716
121 clkbuf_8_X_023:120 clkbuf_8_X_023:121 8.91182716
122 clkbuf_8_X_023:121 clkbuf_8_X_023:122 8.91182716
123 clkbuf_8_X_023:122 clkbuf_8_X_023:123 8.91182716
124 clkbuf_8_X_023:123 clkbuf_8_X_023:124 8.91182716
125 clkbuf_8_X_023:124 clkbuf_8_X_023:125 8.91182716
126 clkbuf_8_X_023:125 clkbuf_8_X_023:126 8.91182716
127 clkbuf_8_X_023:126 clkbuf_8_X_023:127 8.91182716
128 clkbuf_8_X_023:127 clkbuf_8_X_023:128 8.91182716
129 clkbuf_8_X_023:128 clkbuf_8_X_023:129 8.91182716
130 clkbuf_8_X_023:129 clkbuf_8_X_023:130 8.91182716
131 clkbuf_8_X_023:130 clkbuf_8_X_023:131 8.91182716
132 clkbuf_8_X_023:131 clkbuf_8_X_023:132 8.91182716
133 clkbuf_8_X_023:132 clkbuf_8_X_023:133 8.91182716
134 clkbuf_8_X_023:133 clkbuf_8_X_023:134 8.91182716
135 clkbuf_8_X_023:134 clkbuf_8_X_023:135 8.91182716
136 clkbuf_8_X_023:135 clkbuf_8_X_023:136 8.91182716
137 clkbuf_8_X_023:136 clkbuf_8_X_023:137 8.91182716
138 clkbuf_8_X_023:137 clkbuf_8_X_023:138 8.91182716
139 clkbuf_8_X_023:138 clkbuf_8_X_023:139 8.91182716
140 clkbuf_8_X_023:139 clkbuf_8_X_023:140 8.91182716
141 clkbuf_8_X_023:140 clkbuf_8_X_023:141 8.91182716
142 clkbuf_8_X_023:141 clkbuf_8_X_023:142 8.91182716
143 clkbuf_8_X_023:142 clkbuf_8_X_023:143 8.91182716
144 clkbuf_8_X_023:143 clkbuf_8_X_023:144 8.91182716
145 clkbuf_8_X_023:144 clkbuf_8_X_023:145 8.91182716
146 clkbuf_8_X_023:145 clkbuf_8_X_023:146 8.91182716
147 clkbuf_8_X_023:146 clkbuf_8_X_023:147 8.91182716
148 clkbuf_8_X_023:147 clkbuf_8_X_023:148 8.91182716
149 clkbuf_8_X_023:148 clkbuf_8_X_023:149 8.91182716
150 clkbuf_8_X_023:149 clkbuf_8_X_023:150 8.91182716
151 clkbuf_8_X_023:150 clkbuf_8_X_023:151 8.91182716
152 clkbuf_8_X_023:151 clkbuf_8_X_023:152 8.91182716
153 clkbuf_8_X_023:152 clkbuf_8_X_023:153 8.91182716
154 clkbuf_8_X_023:153 clkbuf_8_X_023:154 8.91182716
155 clkbuf_8_X_023:154 clkbuf_8_X_023:155 8.91182716
156 clkbuf_8_X_023:155 clkbuf_8_X_023:156 8.91182716
157 clkbuf_8_X_023:156 clkbuf_8_X_023:157 8.91182716
158 clkbuf_8_X_023:157 clkbuf_8_X_023:158 8.91182716
159 clkbuf_8_X_023:158 clkbuf_8_X_023:159 8.91182716
160 clkbuf_8_X_023:159 clkbuf_8_X_023:160 8.91182716
161 clkbuf_8_X_023:160 clkbuf_8_X_023:161 8.91182716
162 clkbuf_8_X_023:161 clkbuf_8_X_023:162 8.91182716
163 clkbuf_8_X_023:162 clkbuf_8_X_023:163 8.91182716
164 clkbuf_8_X_023:163 clkbuf_8_X_023:164 8.91182716
165 clkbuf_8_X_023:164 clkbuf_8_X_023:165 8.91182716
166 clkbuf_8_X_023:165 clkbuf_8_X_023:166 8.91182716
167 clkbuf_8_X_023:166 clkbuf_8_X_023:167 8.91182716
168 clkbuf_8_X_023:167 clkbuf_8_X_023:168 8.91182716
169 clkbuf_8_X_023:168 clkbuf_8_X_023:169 8.91182716
170 clkbuf_8_X_023:169 clkbuf_8_X_023:170 8.91182716
171 clkbuf_8_X_023:170 clkbuf_8_X_023:171 8.91182716
172 clkbuf_8_X_023:171 clkbuf_8_X_023:172 8.91182716
173 clkbuf_8_X_023:172 clkbuf_8_X_023:173 8.91182716
174 clkbuf_8_X_023:173 clkbuf_8_X_023:174 8.91182716
175 clkbuf_8_X_023:174 clkbuf_8_X_023:175 8.91182716
176 clkbuf_8_X_023:175 clkbuf_8_X_023:176 8.91182716
177 clkbuf_8_X_023:176 clkbuf_8_X_023:177 8.91182716
178 clkbuf_8_X_023:177 clkbuf_8_X_023:178 8.91182716
179 clkbuf_8_X_023:178 clkbuf_8_X_023:179 8.91182716
180 clkbuf_8_X_023:179 clkbuf_8_X_023:180 8.91182716
181 clkbuf_8_X_023:180 clkbuf_8_X_023:181 8.91182716
182 clkbuf_8_X_023:181 clkbuf_8_X_023:182 8.91182716
183 clkbuf_8_X_023:182 clkbuf_8_X_023:183 8.91182716
184 clkbuf_8_X_023:183 clkbuf_8_X_023:184 8.91182716
185 clkbuf_8_X_023:184 clkbuf_8_X_023:185 8.91182716
186 clkbuf_8_X_023:185 clkbuf_8_X_023:186 8.91182716
187 clkbuf_8_X_023:186 clkbuf_8_X_023:187 8.91182716
188 clkbuf_8_X_023:187 clkbuf_8_X_023:188 8.91182716
189 clkbuf_8_X_023:188 clkbuf_8_X_023:189 8.91182716
190 clkbuf_8_X_023:189 clkbuf_8_X_023:190 8.91182716
191 clkbuf_8_X_023:190 clkbuf_8_X_023:191 8.91182716
192 clkbuf_8_X_023:191 clkbuf_8_X_023:192 8.91182716
193 clkbuf_8_X_023:192 clkbuf_8_X_023:193 8.91182716
194 clkbuf_8_X_023:193 clkbuf_8_X_023:194 8.91182716
195 clkbuf_8_X_023:194 clkbuf_8_X_023:195 8.91182716
196 clkbuf_8_X_023:195 clkbuf_8_X_023:196 8.91182716
197 clkbuf_8_X_023:196 clkbuf_8_X_023:197 8.91182716
198 clkbuf_8_X_023:197 clkbuf_8_X_023:198 8.91182716
199 clkbuf_8_X_023:198 clkbuf_8_X_023:199 8.91182716
200 clkbuf_8_X_023:199 clkbuf_8_X_023:200 8.91182716
201 clkbuf_8_X_023:200 clkbuf_8_X_023:201 8.91182716
202 clkbuf_8_X_023:201 clkbuf_8_X_023:202 8.91182716
203 clkbuf_8_X_023:202 clkbuf_8_X_023:203 8.91182716
204 clkbuf_8_X_023:203 clkbuf_8_X_023:204 8.91182716
205 clkbuf_8_X_023:204 clkbuf_8_X_023:205 8.91182716
206 clkbuf_8_X_023:205 clkbuf_8_X_023:206 8.91182716
207 clkbuf_8_X_023:206 clkbuf_8_X_023:207 8.91182716
208 clkbuf_8_X_023:207 clkbuf_8_X_023:208 8.91182716
209 clkbuf_8_X_023:208 u1:B 0
210 clkbuf_8_X_023:208 clkbuf_8_X_023:209 8.91182716
211 clkbuf_8_X_023:209 clkbuf_8_X_023:210 8.91182716
212 clkbuf_8_X_023:210 clkbuf_8_X_023:211 8.91182716
213 clkbuf_8_X_023:211 clkbuf_8_X_023:212 8.91182716
214 clkbuf_8_X_023:212 clkbuf_8_X_023:213 8.91182716
215 clkbuf_8_X_023:213 clkbuf_8_X_023:214 8.91182716
216 clkbuf_8_X_023:214 clkbuf_8_X_023:215 8.91182716
217 clkbuf_8_X_023:215 clkbuf_8_X_023:216 8.91182716
218 clkbuf_8_X_023:216 clkbuf_8_X_023:217 8.91182716
219 clkbuf_8_X_023:217 clkbuf_8_X_023:218 8.91182716
220 clkbuf_8_X_023:218 clkbuf_8_X_023:219 8.91182716
221 clkbuf_8_X_023:219 clkbuf_8_X_023:220 8.91182716
222 clkbuf_8_X_023:220 clkbuf_8_X_023:221 8.91182716
223 clkbuf_8_X_023:221 clkbuf_8_X_023:222 8.91182716
224 clkbuf_8_X_023:222 clkbuf_8_X_023:223 8.91182716
225 clkbuf_8_X_023:223 clkbuf_8_X_023:224 8.91182716
226 clkbuf_8_X_023:224 clkbuf_8_X_023:225 8.91182716
227 clkbuf_8_X_023:225 clkbuf_8_X_023:226 8.91182716
228 clkbuf_8_X_023:226 clkbuf_8_X_023:227 8.91182716
229 clkbuf_8_X_023:227 clkbuf_8_X_023:228 8.91182716
230 clkbuf_8_X_023:228 clkbuf_8_X_023:229 8.91182716
231 clkbuf_8_X_023:229 clkbuf_8_X_023:230 8.91182716
232 clkbuf_8_X_023:230 clkbuf_8_X_023:231 8.91182716
233 clkbuf_8_X_023:231 clkbuf_8_X_023:232 8.91182716
234 clkbuf_8_X_023:232 clkbuf_8_X_023:233 8.91182716
235 clkbuf_8_X_023:233 clkbuf_8_X_023:234 8.91182716
236 clkbuf_8_X_023:234 clkbuf_8_X_023:235 8.91182716
237 clkbuf_8_X_023:235 clkbuf_8_X_023:236 8.91182716
238 clkbuf_8_X_023:236 clkbuf_8_X_023:237 8.91182716
239 clkbuf_8_X_023:237 clkbuf_8_X_023:238 8.91182716
240 clkbuf_8_X_023:238 clkbuf_8_X_023:239 8.91182716
241 clkbuf_8_X_023:239 clkbuf_8_X_023:240 8.91182716
242 clkbuf_8_X_023:240 clkbuf_8_X_023:241 8.91182716
243 clkbuf_8_X_023:241 clkbuf_8_X_023:242 8.91182716
244 clkbuf_8_X_023:242 clkbuf_8_X_023:243 8.91182716
245 clkbuf_8_X_023:243 clkbuf_8_X_023:244 8.91182716
246 clkbuf_8_X_023:244 clkbuf_8_X_023:245 8.91182716
247 clkbuf_8_X_023:245 clkbuf_8_X_023:246 8.91182716
248 clkbuf_8_X_023:246 clkbuf_8_X_023:247 8.91182716
249 clkbuf_8_X_023:247 clkbuf_8_X_023:248 8.91182716
250 clkbuf_8_X_023:248 clkbuf_8_X_023:249 8.91182716
251 clkbuf_8_X_023:249 clkbuf_8_X_023:250 8.91182716
252 clkbuf_8_X_023:250 clkbuf_8_X_023:251 8.91182716
253 clkbuf_8_X_023:251 clkbuf_8_X_023:252 8.91182716
254 clkbuf_8_X_023:252 clkbuf_8_X_023:253 8.91182716
255 clkbuf_8_X_023:253 clkbuf_8_X_023:254 8.91182716
256 clkbuf_8_X_023:254 clkbuf_8_X_023:255 8.91182716
257 clkbuf_8_X_023:255 clkbuf_8_X_023:256 8.91182716
258 clkbuf_8_X_023:256 clkbuf_8_X_023:257 8.91182716
259 clkbuf_8_X_023:257 clkbuf_8_X_023:258 8.91182716
260 clkbuf_8_X_023:258 clkbuf_8_X_023:259 8.91182716
261 clkbuf_8_X_023:259 clkbuf_8_X_023:260 8.91182716
262 clkbuf_8_X_023:260 clkbuf_8_X_023:261 8.91182716
263 clkbuf_8_X_023:261 clkbuf_8_X_023:262 8.91182716
264 clkbuf_8_X_023:262 clkbuf_8_X_023:263 8.91182716
265 clkbuf_8_X_023:263 clkbuf_8_X_023:264 8.91182716
266 clkbuf_8_X_023:264 clkbuf_8_X_023:265 8.91182716
267 clkbuf_8_X_023:265 clkbuf_8_X_023:266 8.91182716
268 clkbuf_8_X_023:266 clkbuf_8_X_023:267 8.91182716
269 clkbuf_8_X_023:267 clkbuf_8_X_023:268 8.91182716
270 clkbuf_8_X_023:268 clkbuf_8_X_023:269 8.91182716
271 clkbuf_8_X_023:269 clkbuf_8_X_023:270 8.91182716
272 clkbuf_8_X_023:270 clkbuf_8_X_023:271 8.91182716
273 clkbuf_8_X_023:271 clkbuf_8_X_023:272 8.91182716
274 clkbuf_8_X_023:272 clkbuf_8_X_023:273 8.91182716
275 clkbuf_8_X_023:273 clkbuf_8_X_023:274 8.91182716
276 clkbuf_8_X_023:274 clkbuf_8_X_023:275 8.91182716
277 clkbuf_8_X_023:275 clkbuf_8_X_023:276 8.91182716
278 clkbuf_8_X_023:276 clkbuf_8_X_023:277 8.91182716
279 clkbuf_8_X_023:277 clkbuf_8_X_023:278 8.91182716
280 clkbuf_8_X_023:278 clkbuf_8_X_023:279 8.91182716
281 clkbuf_8_X_023:279 clkbuf_8_X_023:280 8.91182716
282 clkbuf_8_X_023:280 clkbuf_8_X_023:281 8.91182716
283 clkbuf_8_X_023:281 clkbuf_8_X_023:282 8.91182716
284 clkbuf_8_X_023:282 clkbuf_8_X_023:283 8.91182716
285 clkbuf_8_X_023:283 clkbuf_8_X_023:284 8.91182716
286 clkbuf_8_X_023:284 clkbuf_8_X_023:285 8.91182716
287 clkbuf_8_X_023:285 clkbuf_8_X_023:286 8.91182716
288 clkbuf_8_X_023:286 clkbuf_8_X_023:287 8.91182716
289 clkbuf_8_X_023:287 clkbuf_8_X_023:288 8.91182716
290 clkbuf_8_X_023:288 clkbuf_8_X_023:289 8.91182716
291 clkbuf_8_X_023:289 clkbuf_8_X_023:290 8.91182716
292 clkbuf_8_X_023:290 clkbuf_8_X_023:291 8.91182716
293 clkbuf_8_X_023:291 clkbuf_8_X_023:292 8.91182716
294 clkbuf_8_X_023:292 clkbuf_8_X_023:293 8.91182716
295 clkbuf_8_X_023:293 clkbuf_8_X_023:294 8.91182716
296 clkbuf_8_X_023:294 clkbuf_8_X_023:295 8.91182716
297 clkbuf_8_X_023:295 clkbuf_8_X_023:296 8.91182716
298 clkbuf_8_X_023:296 clkbuf_8_X_023:297 8.91182716
299 clkbuf_8_X_023:297 clkbuf_8_X_023:298 8.91182716
300 clkbuf_8_X_023:298 clkbuf_8_X_023:299 8.91182716
301 clkbuf_8_X_023:299 clkbuf_8_X_023:300 8.91182716
302 clkbuf_8_X_023:300 clkbuf_8_X_023:301 8.91182716
303 clkbuf_8_X_023:301 clkbuf_8_X_023:302 8.91182716
304 clkbuf_8_X_023:302 clkbuf_8_X_023:303 8.91182716
305 clkbuf_8_X_023:303 clkbuf_8_X_023:304 8.91182716
306 clkbuf_8_X_023:304 clkbuf_8_X_023:305 8.91182716
307 clkbuf_8_X_023:305 clkbuf_8_X_023:306 8.91182716
308 clkbuf_8_X_023:306 clkbuf_8_X_023:307 8.91182716
309 clkbuf_8_X_023:307 clkbuf_8_X_023:308 8.91182716
310 clkbuf_8_X_023:308 clkbuf_8_X_023:309 8.91182716
311 clkbuf_8_X_023:309 clkbuf_8_X_023:310 8.91182716
312 clkbuf_8_X_023:310 clkbuf_8_X_023:311 8.91182716
313 clkbuf_8_X_023:311 clkbuf_8_X_023:312 8.91182716
314 clkbuf_8_X_023:312 clkbuf_8_X_023:313 8.91182716
315 clkbuf_8_X_023:313 clkbuf_8_X_023:314 8.91182716
316 clkbuf_8_X_023:314 clkbuf_8_X_023:315 8.91182716
317 clkbuf_8_X_023:315 clkbuf_8_X_023:316 8.91182716
318 clkbuf_8_X_023:316 clkbuf_8_X_023:317 8.91182716
319 clkbuf_8_X_023:317 clkbuf_8_X_023:318 8.91182716
320 clkbuf_8_X_023:318 clkbuf_8_X_023:319 8.91182716
321 clkbuf_8_X_023:319 clkbuf_8_X_023:320 8.91182716
322 clkbuf_8_X_023:320 clkbuf_8_X_023:321 8.91182716
323 clkbuf_8_X_023:321 clkbuf_8_X_023:322 8.91182716
324 clkbuf_8_X_023:322 clkbuf_8_X_023:323 8.91182716
325 clkbuf_8_X_023:323 clkbuf_8_X_023:324 8.91182716
326 clkbuf_8_X_023:324 clkbuf_8_X_023:325 8.91182716
327 clkbuf_8_X_023:325 clkbuf_8_X_023:326 8.91182716
328 clkbuf_8_X_023:326 clkbuf_8_X_023:327 8.91182716
329 clkbuf_8_X_023:327 clkbuf_8_X_023:328 8.91182716
330 clkbuf_8_X_023:328 clkbuf_8_X_023:329 8.91182716
331 clkbuf_8_X_023:329 clkbuf_8_X_023:330 8.91182716
332 clkbuf_8_X_023:330 clkbuf_8_X_023:331 8.91182716
333 clkbuf_8_X_023:331 clkbuf_8_X_023:332 8.91182716
334 clkbuf_8_X_023:332 clkbuf_8_X_023:333 8.91182716
335 clkbuf_8_X_023:333 clkbuf_8_X_023:334 8.91182716
336 clkbuf_8_X_023:334 clkbuf_8_X_023:335 8.91182716
337 clkbuf_8_X_023:335 clkbuf_8_X_023:336 8.91182716
338 clkbuf_8_X_023:336 clkbuf_8_X_023:337 8.91182716
339 clkbuf_8_X_023:337 clkbuf_8_X_023:338 8.91182716
340 clkbuf_8_X_023:338 clkbuf_8_X_023:339 8.91182716
341 clkbuf_8_X_023:339 clkbuf_8_X_023:340 8.91182716
342 clkbuf_8_X_023:340 clkbuf_8_X_023:341 8.91182716
343 clkbuf_8_X_023:341 clkbuf_8_X_023:342 8.91182716
344 clkbuf_8_X_023:342 clkbuf_8_X_023:343 8.91182716
345 clkbuf_8_X_023:343 clkbuf_8_X_023:344 8.91182716
346 clkbuf_8_X_023:344 clkbuf_8_X_023:345 8.91182716
347 clkbuf_8_X_023:345 clkbuf_8_X_023:346 8.91182716
348 clkbuf_8_X_023:346 clkbuf_8_X_023:347 8.91182716
349 clkbuf_8_X_023:347 clkbuf_8_X_023:348 8.91182716
350 clkbuf_8_X_023:348 clkbuf_8_X_023:349 8.91182716
351 clkbuf_8_X_023:349 clkbuf_8_X_023:350 8.91182716
352 clkbuf_8_X_023:350 clkbuf_8_X_023:351 8.91182716
353 clkbuf_8_X_023:351 clkbuf_8_X_023:352 8.91182716
354 clkbuf_8_X_023:352 clkbuf_8_X_023:353 8.91182716
355 clkbuf_8_X_023:353 clkbuf_8_X_023:354 8.91182716
356 clkbuf_8_X_023:354 clkbuf_8_X_023:355 8.91182716
357 clkbuf_8_X_023:355 clkbuf_8_X_023:356 8.91182716
358 clkbuf_8_X_023:356 clkbuf_8_X_023:357 8.91182716
359 clkbuf_8_X_023:357 clkbuf_8_X_023:358 8.91182716
360 clkbuf_8_X_023:358 clkbuf_8_X_023:359 8.91182716
361 clkbuf_8_X_023:359 clkbuf_8_X_023:360 8.91182716
362 clkbuf_8_X_023:360 clkbuf_8_X_023:361 8.91182716
363 clkbuf_8_X_023:361 clkbuf_8_X_023:362 8.91182716
364 clkbuf_8_X_023:362 clkbuf_8_X_023:363 8.91182716
365 clkbuf_8_X_023:363 clkbuf_8_X_023:364 8.91182716
366 clkbuf_8_X_023:364 clkbuf_8_X_023:365 8.91182716
367 clkbuf_8_X_023:365 clkbuf_8_X_023:366 8.91182716
368 clkbuf_8_X_023:366 clkbuf_8_X_023:367 8.91182716
369 clkbuf_8_X_023:367 clkbuf_8_X_023:368 8.91182716
370 clkbuf_8_X_023:368 clkbuf_8_X_023:369 8.91182716
371 clkbuf_8_X_023:369 clkbuf_8_X_023:370 8.91182716
372 clkbuf_8_X_023:370 clkbuf_8_X_023:371 8.91182716
373 clkbuf_8_X_023:371 clkbuf_8_X_023:372 8.91182716
374 clkbuf_8_X_023:372 clkbuf_8_X_023:373 8.91182716
375 clkbuf_8_X_023:373 clkbuf_8_X_023:374 8.91182716
376 clkbuf_8_X_023:374 clkbuf_8_X_023:375 8.91182716
377 clkbuf_8_X_023:375 clkbuf_8_X_023:376 8.91182716
378 clkbuf_8_X_023:376 clkbuf_8_X_023:377 8.91182716
379 clkbuf_8_X_023:377 clkbuf_8_X_023:378 8.91182716
380 clkbuf_8_X_023:378 clkbuf_8_X_023:379 8.91182716
381 clkbuf_8_X_023:379 clkbuf_8_X_023:380 8.91182716
382 clkbuf_8_X_023:380 clkbuf_8_X_023:381 8.91182716
383 clkbuf_8_X_023:381 clkbuf_8_X_023:382 8.91182716
384 clkbuf_8_X_023:382 clkbuf_8_X_023:383 8.91182716
385 clkbuf_8_X_023:383 clkbuf_8_X_023:384 8.91182716
386 clkbuf_8_X_023:384 clkbuf_8_X_023:385 8.91182716
387 clkbuf_8_X_023:385 clkbuf_8_X_023:386 8.91182716
388 clkbuf_8_X_023:386 clkbuf_8_X_023:387 8.91182716
389 clkbuf_8_X_023:387 clkbuf_8_X_023:388 8.91182716
390 clkbuf_8_X_023:388 clkbuf_8_X_023:389 8.91182716
391 clkbuf_8_X_023:389 clkbuf_8_X_023:390 8.91182716
392 clkbuf_8_X_023:390 clkbuf_8_X_023:391 8.91182716
393 clkbuf_8_X_023:391 clkbuf_8_X_023:392 8.91182716
394 clkbuf_8_X_023:392 clkbuf_8_X_023:393 8.91182716
395 clkbuf_8_X_023:393 clkbuf_8_X_023:394 8.91182716
396 clkbuf_8_X_023:394 clkbuf_8_X_023:395 8.91182716
397 clkbuf_8_X_023:395 clkbuf_8_X_023:396 8.91182716
398 clkbuf_8_X_023:396 clkbuf_8_X_023:397 8.91182716
399 clkbuf_8_X_023:397 clkbuf_8_X_023:398 8.91182716
400 clkbuf_8_X_023:398 clkbuf_8_X_023:399 8.91182716
401 clkbuf_8_X_023:399 clkbuf_8_X_023:400 8.91182716
402 clkbuf_8_X_023:400 clkbuf_8_X_023:401 8.91182716
403 clkbuf_8_X_023:401 clkbuf_8_X_023:402 8.91182716
404 clkbuf_8_X_023:402 clkbuf_8_X_023:403 8.91182716
405 clkbuf_8_X_023:403 clkbuf_8_X_023:404 8.91182716
406 clkbuf_8_X_023:404 clkbuf_8_X_023:405 8.91182716
407 clkbuf_8_X_023:405 clkbuf_8_X_023:406 8.91182716
408 clkbuf_8_X_023:406 clkbuf_8_X_023:407 8.91182716
409 clkbuf_8_X_023:407 clkbuf_8_X_023:408 8.91182716
410 clkbuf_8_X_023:408 clkbuf_8_X_023:409 8.91182716
411 clkbuf_8_X_023:409 clkbuf_8_X_023:410 8.91182716
412 clkbuf_8_X_023:410 clkbuf_8_X_023:411 8.91182716
413 clkbuf_8_X_023:411 clkbuf_8_X_023:412 8.91182716
414 clkbuf_8_X_023:412 clkbuf_8_X_023:413 8.91182716
415 clkbuf_8_X_023:413 clkbuf_8_X_023:414 8.91182716
416 clkbuf_8_X_023:414 clkbuf_8_X_023:415 8.91182716
417 clkbuf_8_X_023:415 u2:A 0
*END
