// Written by abceff nets -seed 1
// Case net clkbuf_8_X_023: clkbuf_8 X driving a htree of fanout 1 in met1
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

*D_NET clkbuf_8_X_023 476.879931
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 clkbuf_8_X_023:1 0.423516813
2 clkbuf_8_X_023:2 0.847033626
3 clkbuf_8_X_023:3 0.847033626
4 clkbuf_8_X_023:4 0.847033626
5 clkbuf_8_X_023:5 0.847033626
6 clkbuf_8_X_023:6 0.847033626
7 clkbuf_8_X_023:7 0.847033626
8 clkbuf_8_X_023:8 0.847033626
9 clkbuf_8_X_023:9 0.847033626
10 clkbuf_8_X_023:10 0.847033626
11 clkbuf_8_X_023:11 0.847033626
12 clkbuf_8_X_023:12 0.847033626
13 clkbuf_8_X_023:13 0.847033626
14 clkbuf_8_X_023:14 0.847033626
15 clkbuf_8_X_023:15 0.847033626
16 clkbuf_8_X_023:16 0.847033626
17 clkbuf_8_X_023:17 0.847033626
18 clkbuf_8_X_023:18 0.847033626
19 clkbuf_8_X_023:19 0.847033626
20 clkbuf_8_X_023:20 0.847033626
21 clkbuf_8_X_023:21 0.847033626
22 clkbuf_8_X_023:22 0.847033626
23 clkbuf_8_X_023:23 0.847033626
24 clkbuf_8_X_023:24 0.847033626
25 clkbuf_8_X_023:25 0.847033626
26 clkbuf_8_X_023:26 0.847033626
27 clkbuf_8_X_023:27 0.847033626
28 clkbuf_8_X_023:28 0.847033626
29 clkbuf_8_X_023:29 0.847033626
30 clkbuf_8_X_023:30 0.847033626
31 clkbuf_8_X_023:31 0.847033626
32 clkbuf_8_X_023:32 0.847033626
33 clkbuf_8_X_023:33 0.847033626
34 clkbuf_8_X_023:34 0.847033626
35 clkbuf_8_X_023:35 0.847033626
36 clkbuf_8_X_023:36 0.847033626
37 clkbuf_8_X_023:37 0.847033626
38 clkbuf_8_X_023:38 0.847033626
39 clkbuf_8_X_023:39 0.847033626
40 clkbuf_8_X_023:40 0.847033626
41 clkbuf_8_X_023:41 0.847033626
42 clkbuf_8_X_023:42 0.847033626
43 clkbuf_8_X_023:43 0.847033626
44 clkbuf_8_X_023:44 0.847033626
45 clkbuf_8_X_023:45 0.847033626
46 clkbuf_8_X_023:46 0.847033626
47 clkbuf_8_X_023:47 0.847033626
48 clkbuf_8_X_023:48 0.847033626
49 clkbuf_8_X_023:49 0.847033626
50 clkbuf_8_X_023:50 0.847033626
51 clkbuf_8_X_023:51 0.847033626
52 clkbuf_8_X_023:52 0.847033626
53 clkbuf_8_X_023:53 0.847033626
54 clkbuf_8_X_023:54 0.847033626
55 clkbuf_8_X_023:55 0.847033626
56 clkbuf_8_X_023:56 0.847033626
57 clkbuf_8_X_023:57 0.847033626
58 clkbuf_8_X_023:58 0.847033626
59 clkbuf_8_X_023:59 0.847033626
60 clkbuf_8_X_023:60 0.847033626
61 clkbuf_8_X_023:61 0.847033626
62 clkbuf_8_X_023:62 0.847033626
63 clkbuf_8_X_023:63 0.847033626
64 clkbuf_8_X_023:64 0.847033626
65 clkbuf_8_X_023:65 0.847033626
66 clkbuf_8_X_023:66 0.847033626
67 clkbuf_8_X_023:67 0.847033626
68 clkbuf_8_X_023:68 0.847033626
69 clkbuf_8_X_023:69 0.847033626
70 clkbuf_8_X_023:70 0.847033626
71 clkbuf_8_X_023:71 0.847033626
72 clkbuf_8_X_023:72 0.847033626
73 clkbuf_8_X_023:73 0.847033626
74 clkbuf_8_X_023:74 0.847033626
75 clkbuf_8_X_023:75 0.847033626
76 clkbuf_8_X_023:76 0.847033626
77 clkbuf_8_X_023:77 0.847033626
78 clkbuf_8_X_023:78 0.847033626
79 clkbuf_8_X_023:79 0.847033626
80 clkbuf_8_X_023:80 0.847033626
81 clkbuf_8_X_023:81 0.847033626
82 clkbuf_8_X_023:82 0.847033626
83 clkbuf_8_X_023:83 0.847033626
84 clkbuf_8_X_023:84 0.847033626
85 clkbuf_8_X_023:85 0.847033626
86 clkbuf_8_X_023:86 0.847033626
87 clkbuf_8_X_023:87 0.847033626
88 clkbuf_8_X_023:88 0.847033626
89 clkbuf_8_X_023:89 0.847033626
90 clkbuf_8_X_023:90 0.847033626
91 clkbuf_8_X_023:91 0.847033626
92 clkbuf_8_X_023:92 0.847033626
93 clkbuf_8_X_023:93 0.847033626
94 clkbuf_8_X_023:94 0.847033626
95 clkbuf_8_X_023:95 0.847033626
96 clkbuf_8_X_023:96 0.847033626
97 clkbuf_8_X_023:97 0.847033626
98 clkbuf_8_X_023:98 0.847033626
99 clkbuf_8_X_023:99 0.847033626
100 clkbuf_8_X_023:100 0.847033626
101 clkbuf_8_X_023:101 0.847033626
102 clkbuf_8_X_023:102 0.847033626
103 clkbuf_8_X_023:103 0.847033626
104 clkbuf_8_X_023:104 0.847033626
105 clkbuf_8_X_023:105 0.847033626
106 clkbuf_8_X_023:106 0.847033626
107 clkbuf_8_X_023:107 0.847033626
108 clkbuf_8_X_023:108 0.847033626
109 clkbuf_8_X_023:109 0.847033626
110 clkbuf_8_X_023:110 0.847033626
111 clkbuf_8_X_023:111 0.847033626
112 clkbuf_8_X_023:112 0.847033626
113 clkbuf_8_X_023:113 0.847033626
114 clkbuf_8_X_023:114 0.847033626
115 clkbuf_8_X_023:115 0.847033626
116 clkbuf_8_X_023:116 0.847033626
117 clkbuf_8_X_023:117 0.847033626
118 clkbuf_8_X_023:118 0.847033626
119 clkbuf_8_X_023:119 0.847033626
120 clkbuf_8_X_023:120 0.847033626
121 clkbuf_8_X_023:121 0.847033626
122 clkbuf_8_X_023:122 0.847033626
123 clkbuf_8_X_023:123 0.847033626
124 clkbuf_8_X_023:124 0.847033626
125 clkbuf_8_X_023:125 0.847033626
126 clkbuf_8_X_023:126 0.847033626
127 clkbuf_8_X_023:127 0.847033626
128 clkbuf_8_X_023:128 0.847033626
129 clkbuf_8_X_023:129 0.847033626
130 clkbuf_8_X_023:130 0.847033626
131 clkbuf_8_X_023:131 0.847033626
132 clkbuf_8_X_023:132 0.847033626
133 clkbuf_8_X_023:133 0.847033626
134 clkbuf_8_X_023:134 0.847033626
135 clkbuf_8_X_023:135 0.847033626
136 clkbuf_8_X_023:136 0.847033626
137 clkbuf_8_X_023:137 0.847033626
138 clkbuf_8_X_023:138 0.847033626
139 clkbuf_8_X_023:139 0.847033626
140 clkbuf_8_X_023:140 0.847033626
141 clkbuf_8_X_023:141 0.847033626
142 clkbuf_8_X_023:142 0.847033626
143 clkbuf_8_X_023:143 0.847033626
144 clkbuf_8_X_023:144 0.847033626
145 clkbuf_8_X_023:145 0.847033626
146 clkbuf_8_X_023:146 0.847033626
147 clkbuf_8_X_023:147 0.847033626
148 clkbuf_8_X_023:148 0.847033626
149 clkbuf_8_X_023:149 0.847033626
150 clkbuf_8_X_023:150 0.847033626
151 clkbuf_8_X_023:151 0.847033626
152 clkbuf_8_X_023:152 0.847033626
153 clkbuf_8_X_023:153 0.847033626
154 clkbuf_8_X_023:154 0.847033626
155 clkbuf_8_X_023:155 0.847033626
156 clkbuf_8_X_023:156 0.847033626
157 clkbuf_8_X_023:157 0.847033626
158 clkbuf_8_X_023:158 0.847033626
159 clkbuf_8_X_023:159 0.847033626
160 clkbuf_8_X_023:160 0.847033626
161 clkbuf_8_X_023:161 0.847033626
162 clkbuf_8_X_023:162 0.847033626
163 clkbuf_8_X_023:163 0.847033626
164 clkbuf_8_X_023:164 0.847033626
165 clkbuf_8_X_023:165 0.847033626
166 clkbuf_8_X_023:166 0.847033626
167 clkbuf_8_X_023:167 0.847033626
168 clkbuf_8_X_023:168 0.847033626
169 clkbuf_8_X_023:169 0.847033626
170 clkbuf_8_X_023:170 0.847033626
171 clkbuf_8_X_023:171 0.847033626
172 clkbuf_8_X_023:172 0.847033626
173 clkbuf_8_X_023:173 0.847033626
174 clkbuf_8_X_023:174 0.847033626
175 clkbuf_8_X_023:175 0.847033626
176 clkbuf_8_X_023:176 0.847033626
177 clkbuf_8_X_023:177 0.847033626
178 clkbuf_8_X_023:178 0.847033626
179 clkbuf_8_X_023:179 0.847033626
180 clkbuf_8_X_023:180 0.847033626
181 clkbuf_8_X_023:181 0.847033626
182 clkbuf_8_X_023:182 0.847033626
183 clkbuf_8_X_023:183 0.847033626
184 clkbuf_8_X_023:184 0.847033626
185 clkbuf_8_X_023:185 0.847033626
186 clkbuf_8_X_023:186 0.847033626
187 clkbuf_8_X_023:187 0.847033626
188 clkbuf_8_X_023:188 0.847033626
189 clkbuf_8_X_023:189 0.847033626
190 clkbuf_8_X_023:190 0.847033626
191 clkbuf_8_X_023:191 0.847033626
192 clkbuf_8_X_023:192 0.847033626
193 clkbuf_8_X_023:193 0.847033626
194 clkbuf_8_X_023:194 0.847033626
195 clkbuf_8_X_023:195 0.847033626
196 clkbuf_8_X_023:196 0.847033626
197 clkbuf_8_X_023:197 0.847033626
198 clkbuf_8_X_023:198 0.847033626
199 clkbuf_8_X_023:199 0.847033626
200 clkbuf_8_X_023:200 0.847033626
201 clkbuf_8_X_023:201 0.847033626
202 clkbuf_8_X_023:202 0.847033626
203 clkbuf_8_X_023:203 0.847033626
204 clkbuf_8_X_023:204 0.847033626
205 clkbuf_8_X_023:205 0.847033626
206 clkbuf_8_X_023:206 0.847033626
207 clkbuf_8_X_023:207 0.847033626
208 clkbuf_8_X_023:208 0.847033626
209 clkbuf_8_X_023:209 0.847033626
210 clkbuf_8_X_023:210 0.847033626
211 clkbuf_8_X_023:211 0.847033626
212 clkbuf_8_X_023:212 0.847033626
213 clkbuf_8_X_023:213 0.847033626
214 clkbuf_8_X_023:214 0.847033626
215 clkbuf_8_X_023:215 0.847033626
216 clkbuf_8_X_023:216 0.847033626
217 clkbuf_8_X_023:217 0.847033626
218 clkbuf_8_X_023:218 0.847033626
219 clkbuf_8_X_023:219 0.847033626
220 clkbuf_8_X_023:220 0.847033626
221 clkbuf_8_X_023:221 0.847033626
222 clkbuf_8_X_023:222 0.847033626
223 clkbuf_8_X_023:223 0.847033626
224 clkbuf_8_X_023:224 0.847033626
225 clkbuf_8_X_023:225 0.847033626
226 clkbuf_8_X_023:226 0.847033626
227 clkbuf_8_X_023:227 0.847033626
228 clkbuf_8_X_023:228 0.847033626
229 clkbuf_8_X_023:229 0.847033626
230 clkbuf_8_X_023:230 0.847033626
231 clkbuf_8_X_023:231 0.847033626
232 clkbuf_8_X_023:232 0.847033626
233 clkbuf_8_X_023:233 0.847033626
234 clkbuf_8_X_023:234 0.847033626
235 clkbuf_8_X_023:235 0.847033626
236 clkbuf_8_X_023:236 0.847033626
237 clkbuf_8_X_023:237 0.847033626
238 clkbuf_8_X_023:238 0.847033626
239 clkbuf_8_X_023:239 0.847033626
240 clkbuf_8_X_023:240 0.847033626
241 clkbuf_8_X_023:241 0.847033626
242 clkbuf_8_X_023:242 0.847033626
243 clkbuf_8_X_023:243 0.847033626
244 clkbuf_8_X_023:244 0.847033626
245 clkbuf_8_X_023:245 0.847033626
246 clkbuf_8_X_023:246 0.847033626
247 clkbuf_8_X_023:247 0.847033626
248 clkbuf_8_X_023:248 0.847033626
249 clkbuf_8_X_023:249 0.847033626
250 clkbuf_8_X_023:250 0.847033626
251 clkbuf_8_X_023:251 0.847033626
252 clkbuf_8_X_023:252 0.847033626
253 clkbuf_8_X_023:253 0.847033626
254 clkbuf_8_X_023:254 0.847033626
255 clkbuf_8_X_023:255 0.847033626
256 clkbuf_8_X_023:256 0.847033626
257 clkbuf_8_X_023:257 0.847033626
258 clkbuf_8_X_023:258 0.847033626
259 clkbuf_8_X_023:259 0.847033626
260 clkbuf_8_X_023:260 0.847033626
261 clkbuf_8_X_023:261 0.847033626
262 clkbuf_8_X_023:262 0.847033626
263 clkbuf_8_X_023:263 0.847033626
264 clkbuf_8_X_023:264 0.847033626
265 clkbuf_8_X_023:265 0.847033626
266 clkbuf_8_X_023:266 0.847033626
267 clkbuf_8_X_023:267 0.847033626
268 clkbuf_8_X_023:268 0.847033626
269 clkbuf_8_X_023:269 0.847033626
270 clkbuf_8_X_023:270 0.847033626
271 clkbuf_8_X_023:271 0.847033626
272 clkbuf_8_X_023:272 0.847033626
273 clkbuf_8_X_023:273 0.847033626
274 clkbuf_8_X_023:274 0.847033626
275 clkbuf_8_X_023:275 0.847033626
276 clkbuf_8_X_023:276 0.847033626
277 clkbuf_8_X_023:277 0.847033626
278 clkbuf_8_X_023:278 0.847033626
279 clkbuf_8_X_023:279 0.847033626
280 clkbuf_8_X_023:280 0.847033626
281 clkbuf_8_X_023:281 0.847033626
282 clkbuf_8_X_023:282 0.847033626
283 clkbuf_8_X_023:283 0.847033626
284 clkbuf_8_X_023:284 0.847033626
285 clkbuf_8_X_023:285 0.847033626
286 clkbuf_8_X_023:286 0.847033626
287 clkbuf_8_X_023:287 0.847033626
288 clkbuf_8_X_023:288 0.847033626
289 clkbuf_8_X_023:289 0.847033626
290 clkbuf_8_X_023:290 0.847033626
291 clkbuf_8_X_023:291 0.847033626
292 clkbuf_8_X_023:292 0.847033626
293 clkbuf_8_X_023:293 0.847033626
294 clkbuf_8_X_023:294 0.847033626
295 clkbuf_8_X_023:295 0.847033626
296 clkbuf_8_X_023:296 0.847033626
297 clkbuf_8_X_023:297 0.847033626
298 clkbuf_8_X_023:298 0.847033626
299 clkbuf_8_X_023:299 0.847033626
300 clkbuf_8_X_023:300 0.847033626
301 clkbuf_8_X_023:301 0.847033626
302 clkbuf_8_X_023:302 0.847033626
303 clkbuf_8_X_023:303 0.847033626
304 clkbuf_8_X_023:304 0.847033626
305 clkbuf_8_X_023:305 0.847033626
306 clkbuf_8_X_023:306 0.847033626
307 clkbuf_8_X_023:307 0.847033626
308 clkbuf_8_X_023:308 0.847033626
309 clkbuf_8_X_023:309 0.847033626
310 clkbuf_8_X_023:310 0.847033626
311 clkbuf_8_X_023:311 0.847033626
312 clkbuf_8_X_023:312 0.847033626
313 clkbuf_8_X_023:313 0.847033626
314 clkbuf_8_X_023:314 0.847033626
315 clkbuf_8_X_023:315 0.847033626
316 clkbuf_8_X_023:316 0.847033626
317 clkbuf_8_X_023:317 0.847033626
318 clkbuf_8_X_023:318 0.847033626
319 clkbuf_8_X_023:319 0.847033626
320 clkbuf_8_X_023:320 0.847033626
321 clkbuf_8_X_023:321 0.847033626
322 clkbuf_8_X_023:322 0.847033626
323 clkbuf_8_X_023:323 0.847033626
324 clkbuf_8_X_023:324 0.847033626
325 clkbuf_8_X_023:325 0.847033626
326 clkbuf_8_X_023:326 0.847033626
327 clkbuf_8_X_023:327 0.847033626
328 clkbuf_8_X_023:328 0.847033626
329 clkbuf_8_X_023:329 0.847033626
330 clkbuf_8_X_023:330 0.847033626
331 clkbuf_8_X_023:331 0.847033626
332 clkbuf_8_X_023:332 0.847033626
333 clkbuf_8_X_023:333 0.847033626
334 clkbuf_8_X_023:334 0.847033626
335 clkbuf_8_X_023:335 0.847033626
336 clkbuf_8_X_023:336 0.847033626
337 clkbuf_8_X_023:337 0.847033626
338 clkbuf_8_X_023:338 0.847033626
339 clkbuf_8_X_023:339 0.847033626
340 clkbuf_8_X_023:340 0.847033626
341 clkbuf_8_X_023:341 0.847033626
342 clkbuf_8_X_023:342 0.847033626
343 clkbuf_8_X_023:343 0.847033626
344 clkbuf_8_X_023:344 0.847033626
345 clkbuf_8_X_023:345 0.847033626
346 clkbuf_8_X_023:346 0.847033626
347 clkbuf_8_X_023:347 0.847033626
348 clkbuf_8_X_023:348 0.847033626
349 clkbuf_8_X_023:349 0.847033626
350 clkbuf_8_X_023:350 0.847033626
351 clkbuf_8_X_023:351 0.847033626
352 clkbuf_8_X_023:352 0.847033626
353 clkbuf_8_X_023:353 0.847033626
354 clkbuf_8_X_023:354 0.847033626
355 clkbuf_8_X_023:355 0.847033626
356 clkbuf_8_X_023:356 0.847033626
357 clkbuf_8_X_023:357 0.847033626
358 clkbuf_8_X_023:358 0.847033626
359 clkbuf_8_X_023:359 0.847033626
360 clkbuf_8_X_023:360 0.847033626
361 clkbuf_8_X_023:361 0.847033626
362 clkbuf_8_X_023:362 0.847033626
363 clkbuf_8_X_023:363 0.847033626
364 clkbuf_8_X_023:364 0.847033626
365 clkbuf_8_X_023:365 0.847033626
366 clkbuf_8_X_023:366 0.847033626
367 clkbuf_8_X_023:367 0.847033626
368 clkbuf_8_X_023:368 0.847033626
369 clkbuf_8_X_023:369 0.847033626
370 clkbuf_8_X_023:370 0.847033626
371 clkbuf_8_X_023:371 0.847033626
372 clkbuf_8_X_023:372 0.847033626
373 clkbuf_8_X_023:373 0.847033626
374 clkbuf_8_X_023:374 0.847033626
375 clkbuf_8_X_023:375 0.847033626
376 clkbuf_8_X_023:376 0.847033626
377 clkbuf_8_X_023:377 0.847033626
378 clkbuf_8_X_023:378 0.847033626
379 clkbuf_8_X_023:379 0.847033626
380 clkbuf_8_X_023:380 0.847033626
381 clkbuf_8_X_023:381 0.847033626
382 clkbuf_8_X_023:382 0.847033626
383 clkbuf_8_X_023:383 0.847033626
384 clkbuf_8_X_023:384 0.847033626
385 clkbuf_8_X_023:385 0.847033626
386 clkbuf_8_X_023:386 0.847033626
387 clkbuf_8_X_023:387 0.847033626
388 clkbuf_8_X_023:388 0.847033626
389 clkbuf_8_X_023:389 0.847033626
390 clkbuf_8_X_023:390 0.847033626
391 clkbuf_8_X_023:391 0.847033626
392 clkbuf_8_X_023:392 0.847033626
393 clkbuf_8_X_023:393 0.847033626
394 clkbuf_8_X_023:394 0.847033626
395 clkbuf_8_X_023:395 0.847033626
396 clkbuf_8_X_023:396 0.847033626
397 clkbuf_8_X_023:397 0.847033626
398 clkbuf_8_X_023:398 0.847033626
399 clkbuf_8_X_023:399 0.847033626
400 clkbuf_8_X_023:400 0.847033626
401 clkbuf_8_X_023:401 0.847033626
402 clkbuf_8_X_023:402 0.847033626
403 clkbuf_8_X_023:403 0.847033626
404 clkbuf_8_X_023:404 0.847033626
405 clkbuf_8_X_023:405 0.847033626
406 clkbuf_8_X_023:406 0.847033626
407 clkbuf_8_X_023:407 0.847033626
408 clkbuf_8_X_023:408 0.847033626
409 clkbuf_8_X_023:409 0.847033626
410 clkbuf_8_X_023:410 0.847033626
411 clkbuf_8_X_023:411 0.847033626
412 clkbuf_8_X_023:412 0.847033626
413 clkbuf_8_X_023:413 0.847033626
414 clkbuf_8_X_023:414 0.847033626
415 clkbuf_8_X_023:415 0.847033626
416 clkbuf_8_X_023:416 0.847033626
417 clkbuf_8_X_023:417 0.847033626
418 clkbuf_8_X_023:418 0.847033626
419 clkbuf_8_X_023:419 0.847033626
420 clkbuf_8_X_023:420 0.847033626
421 clkbuf_8_X_023:421 0.847033626
422 clkbuf_8_X_023:422 0.847033626
423 clkbuf_8_X_023:423 0.847033626
424 clkbuf_8_X_023:424 0.847033626
425 clkbuf_8_X_023:425 0.847033626
426 clkbuf_8_X_023:426 0.847033626
427 clkbuf_8_X_023:427 0.847033626
428 clkbuf_8_X_023:428 0.847033626
429 clkbuf_8_X_023:429 0.847033626
430 clkbuf_8_X_023:430 0.847033626
431 clkbuf_8_X_023:431 0.847033626
432 clkbuf_8_X_023:432 0.847033626
433 clkbuf_8_X_023:433 0.847033626
434 clkbuf_8_X_023:434 0.847033626
435 clkbuf_8_X_023:435 0.847033626
436 clkbuf_8_X_023:436 0.847033626
437 clkbuf_8_X_023:437 0.847033626
438 clkbuf_8_X_023:438 0.847033626
439 clkbuf_8_X_023:439 0.847033626
440 clkbuf_8_X_023:440 0.847033626
441 clkbuf_8_X_023:441 0.847033626
442 clkbuf_8_X_023:442 0.847033626
443 clkbuf_8_X_023:443 0.847033626
444 clkbuf_8_X_023:444 0.847033626
445 clkbuf_8_X_023:445 0.847033626
446 clkbuf_8_X_023:446 0.847033626
447 clkbuf_8_X_023:447 0.847033626
448 clkbuf_8_X_023:448 0.847033626
449 clkbuf_8_X_023:449 0.847033626
450 clkbuf_8_X_023:450 0.847033626
451 clkbuf_8_X_023:451 0.847033626
452 clkbuf_8_X_023:452 0.847033626
453 clkbuf_8_X_023:453 0.847033626
454 clkbuf_8_X_023:454 0.847033626
455 clkbuf_8_X_023:455 0.847033626
456 clkbuf_8_X_023:456 0.847033626
457 clkbuf_8_X_023:457 0.847033626
458 clkbuf_8_X_023:458 0.847033626
459 clkbuf_8_X_023:459 0.847033626
460 clkbuf_8_X_023:460 0.847033626
461 clkbuf_8_X_023:461 0.847033626
462 clkbuf_8_X_023:462 0.847033626
463 clkbuf_8_X_023:463 0.847033626
464 clkbuf_8_X_023:464 0.847033626
465 clkbuf_8_X_023:465 0.847033626
466 clkbuf_8_X_023:466 0.847033626
467 clkbuf_8_X_023:467 0.847033626
468 clkbuf_8_X_023:468 0.847033626
469 clkbuf_8_X_023:469 0.847033626
470 clkbuf_8_X_023:470 0.847033626
471 clkbuf_8_X_023:471 0.847033626
472 clkbuf_8_X_023:472 0.847033626
473 clkbuf_8_X_023:473 0.847033626
474 clkbuf_8_X_023:474 0.847033626
475 clkbuf_8_X_023:475 0.847033626
476 clkbuf_8_X_023:476 0.847033626
477 clkbuf_8_X_023:477 0.847033626
478 clkbuf_8_X_023:478 0.847033626
479 clkbuf_8_X_023:479 0.847033626
480 clkbuf_8_X_023:480 0.847033626
481 clkbuf_8_X_023:481 0.847033626
482 clkbuf_8_X_023:482 0.847033626
483 clkbuf_8_X_023:483 0.847033626
484 clkbuf_8_X_023:484 0.847033626
485 clkbuf_8_X_023:485 0.847033626
486 clkbuf_8_X_023:486 0.847033626
487 clkbuf_8_X_023:487 0.847033626
488 clkbuf_8_X_023:488 0.847033626
489 clkbuf_8_X_023:489 0.847033626
490 clkbuf_8_X_023:490 0.847033626
491 clkbuf_8_X_023:491 0.847033626
492 clkbuf_8_X_023:492 0.847033626
493 clkbuf_8_X_023:493 0.847033626
494 clkbuf_8_X_023:494 0.847033626
495 clkbuf_8_X_023:495 0.847033626
496 clkbuf_8_X_023:496 0.847033626
497 clkbuf_8_X_023:497 0.847033626
498 clkbuf_8_X_023:498 0.847033626
499 clkbuf_8_X_023:499 0.847033626
500 clkbuf_8_X_023:500 0.847033626
501 clkbuf_8_X_023:501 0.847033626
502 clkbuf_8_X_023:502 0.847033626
503 clkbuf_8_X_023:503 0.847033626
504 clkbuf_8_X_023:504 0.847033626
505 clkbuf_8_X_023:505 0.847033626
506 clkbuf_8_X_023:506 0.847033626
507 clkbuf_8_X_023:507 0.847033626
508 clkbuf_8_X_023:508 0.847033626
509 clkbuf_8_X_023:509 0.847033626
510 clkbuf_8_X_023:510 0.847033626
511 clkbuf_8_X_023:511 0.847033626
512 clkbuf_8_X_023:512 0.847033626
513 clkbuf_8_X_023:513 0.847033626
514 clkbuf_8_X_023:514 0.847033626
515 clkbuf_8_X_023:515 0.847033626
516 clkbuf_8_X_023:516 0.847033626
517 clkbuf_8_X_023:517 0.847033626
518 clkbuf_8_X_023:518 0.847033626
519 clkbuf_8_X_023:519 0.847033626
520 clkbuf_8_X_023:520 0.847033626
521 clkbuf_8_X_023:521 0.847033626
522 clkbuf_8_X_023:522 0.847033626
523 clkbuf_8_X_023:523 0.847033626
524 clkbuf_8_X_023:524 0.847033626
525 clkbuf_8_X_023:525 0.847033626
526 clkbuf_8_X_023:526 0.847033626
527 clkbuf_8_X_023:527 0.847033626
528 clkbuf_8_X_023:528 0.847033626
529 clkbuf_8_X_023:529 0.847033626
530 clkbuf_8_X_023:530 0.847033626
531 clkbuf_8_X_023:531 0.847033626
532 clkbuf_8_X_023:532 0.847033626
533 clkbuf_8_X_023:533 0.847033626
534 clkbuf_8_X_023:534 0.847033626
535 clkbuf_8_X_023:535 0.847033626
536 clkbuf_8_X_023:536 0.847033626
537 clkbuf_8_X_023:537 0.847033626
538 clkbuf_8_X_023:538 0.847033626
539 clkbuf_8_X_023:539 0.847033626
540 clkbuf_8_X_023:540 0.847033626
541 clkbuf_8_X_023:541 0.847033626
542 clkbuf_8_X_023:542 0.847033626
543 clkbuf_8_X_023:543 0.847033626
544 clkbuf_8_X_023:544 0.847033626
545 clkbuf_8_X_023:545 0.847033626
546 clkbuf_8_X_023:546 0.847033626
547 clkbuf_8_X_023:547 0.847033626
548 clkbuf_8_X_023:548 0.847033626
549 clkbuf_8_X_023:549 0.847033626
550 clkbuf_8_X_023:550 0.847033626
551 clkbuf_8_X_023:551 0.847033626
552 clkbuf_8_X_023:552 0.847033626
553 clkbuf_8_X_023:553 0.847033626
554 clkbuf_8_X_023:554 0.847033626
555 clkbuf_8_X_023:555 0.847033626
556 clkbuf_8_X_023:556 0.847033626
557 clkbuf_8_X_023:557 0.847033626
558 clkbuf_8_X_023:558 0.847033626
559 clkbuf_8_X_023:559 0.847033626
560 clkbuf_8_X_023:560 0.847033626
561 clkbuf_8_X_023:561 0.847033626
562 clkbuf_8_X_023:562 0.847033626
563 clkbuf_8_X_023:563 0.847033626
564 clkbuf_8_X_023:564 0.423516813
*RES
1 u0:X clkbuf_8_X_023:1 0
2 clkbuf_8_X_023:1 clkbuf_8_X_023:2 8.92439774
3 clkbuf_8_X_023:2 clkbuf_8_X_023:3 8.92439774
4 clkbuf_8_X_023:3 clkbuf_8_X_023:4 8.92439774
5 clkbuf_8_X_023:4 clkbuf_8_X_023:5 8.92439774
6 clkbuf_8_X_023:5 clkbuf_8_X_023:6 8.92439774
7 clkbuf_8_X_023:6 clkbuf_8_X_023:7 8.92439774
8 clkbuf_8_X_023:7 clkbuf_8_X_023:8 8.92439774
9 clkbuf_8_X_023:8 clkbuf_8_X_023:9 8.92439774
10 clkbuf_8_X_023:9 clkbuf_8_X_023:10 8.92439774
11 clkbuf_8_X_023:10 clkbuf_8_X_023:11 8.92439774
12 clkbuf_8_X_023:11 clkbuf_8_X_023:12 8.92439774
13 clkbuf_8_X_023:12 clkbuf_8_X_023:13 8.92439774
14 clkbuf_8_X_023:13 clkbuf_8_X_023:14 8.92439774
15 clkbuf_8_X_023:14 clkbuf_8_X_023:15 8.92439774
16 clkbuf_8_X_023:15 clkbuf_8_X_023:16 8.92439774
17 clkbuf_8_X_023:16 clkbuf_8_X_023:17 8.92439774
18 clkbuf_8_X_023:17 clkbuf_8_X_023:18 8.92439774
19 clkbuf_8_X_023:18 clkbuf_8_X_023:19 8.92439774
20 clkbuf_8_X_023:19 clkbuf_8_X_023:20 8.92439774
21 clkbuf_8_X_023:20 clkbuf_8_X_023:21 8.92439774
22 clkbuf_8_X_023:21 clkbuf_8_X_023:22 8.92439774
23 clkbuf_8_X_023:22 clkbuf_8_X_023:23 8.92439774
24 clkbuf_8_X_023:23 clkbuf_8_X_023:24 8.92439774
25 clkbuf_8_X_023:24 clkbuf_8_X_023:25 8.92439774
26 clkbuf_8_X_023:25 clkbuf_8_X_023:26 8.92439774
27 clkbuf_8_X_023:26 clkbuf_8_X_023:27 8.92439774
28 clkbuf_8_X_023:27 clkbuf_8_X_023:28 8.92439774
29 clkbuf_8_X_023:28 clkbuf_8_X_023:29 8.92439774
30 clkbuf_8_X_023:29 clkbuf_8_X_023:30 8.92439774
31 clkbuf_8_X_023:30 clkbuf_8_X_023:31 8.92439774
32 clkbuf_8_X_023:31 clkbuf_8_X_023:32 8.92439774
33 clkbuf_8_X_023:32 clkbuf_8_X_023:33 8.92439774
34 clkbuf_8_X_023:33 clkbuf_8_X_023:34 8.92439774
35 clkbuf_8_X_023:34 clkbuf_8_X_023:35 8.92439774
36 clkbuf_8_X_023:35 clkbuf_8_X_023:36 8.92439774
37 clkbuf_8_X_023:36 clkbuf_8_X_023:37 8.92439774
38 clkbuf_8_X_023:37 clkbuf_8_X_023:38 8.92439774
39 clkbuf_8_X_023:38 clkbuf_8_X_023:39 8.92439774
40 clkbuf_8_X_023:39 clkbuf_8_X_023:40 8.92439774
41 clkbuf_8_X_023:40 clkbuf_8_X_023:41 8.92439774
42 clkbuf_8_X_023:41 clkbuf_8_X_023:42 8.92439774
43 clkbuf_8_X_023:42 clkbuf_8_X_023:43 8.92439774
44 clkbuf_8_X_023:43 clkbuf_8_X_023:44 8.92439774
45 clkbuf_8_X_023:44 clkbuf_8_X_023:45 8.92439774
46 clkbuf_8_X_023:45 clkbuf_8_X_023:46 8.92439774
47 clkbuf_8_X_023:46 clkbuf_8_X_023:47 8.92439774
48 clkbuf_8_X_023:47 clkbuf_8_X_023:48 8.92439774
49 clkbuf_8_X_023:48 clkbuf_8_X_023:49 8.92439774
50 clkbuf_8_X_023:49 clkbuf_8_X_023:50 8.92439774
51 clkbuf_8_X_023:50 clkbuf_8_X_023:51 8.92439774
52 clkbuf_8_X_023:51 clkbuf_8_X_023:52 8.92439774
53 clkbuf_8_X_023:52 clkbuf_8_X_023:53 8.92439774
54 clkbuf_8_X_023:53 clkbuf_8_X_023:54 8.92439774
55 clkbuf_8_X_023:54 clkbuf_8_X_023:55 8.92439774
56 clkbuf_8_X_023:55 clkbuf_8_X_023:56 8.92439774
57 clkbuf_8_X_023:56 clkbuf_8_X_023:57 8.92439774
58 clkbuf_8_X_023:57 clkbuf_8_X_023:58 8.92439774
59 clkbuf_8_X_023:58 clkbuf_8_X_023:59 8.92439774
60 clkbuf_8_X_023:59 clkbuf_8_X_023:60 8.92439774
61 clkbuf_8_X_023:60 clkbuf_8_X_023:61 8.92439774
62 clkbuf_8_X_023:61 clkbuf_8_X_023:62 8.92439774
63 clkbuf_8_X_023:62 clkbuf_8_X_023:63 8.92439774
64 clkbuf_8_X_023:63 clkbuf_8_X_023:64 8.92439774
65 clkbuf_8_X_023:64 clkbuf_8_X_023:65 8.92439774
66 clkbuf_8_X_023:65 clkbuf_8_X_023:66 8.92439774
67 clkbuf_8_X_023:66 clkbuf_8_X_023:67 8.92439774
68 clkbuf_8_X_023:67 clkbuf_8_X_023:68 8.92439774
69 clkbuf_8_X_023:68 clkbuf_8_X_023:69 8.92439774
70 clkbuf_8_X_023:69 clkbuf_8_X_023:70 8.92439774
71 clkbuf_8_X_023:70 clkbuf_8_X_023:71 8.92439774
72 clkbuf_8_X_023:71 clkbuf_8_X_023:72 8.92439774
73 clkbuf_8_X_023:72 clkbuf_8_X_023:73 8.92439774
74 clkbuf_8_X_023:73 clkbuf_8_X_023:74 8.92439774
75 clkbuf_8_X_023:74 clkbuf_8_X_023:75 8.92439774
76 clkbuf_8_X_023:75 clkbuf_8_X_023:76 8.92439774
77 clkbuf_8_X_023:76 clkbuf_8_X_023:77 8.92439774
78 clkbuf_8_X_023:77 clkbuf_8_X_023:78 8.92439774
79 clkbuf_8_X_023:78 clkbuf_8_X_023:79 8.92439774
80 clkbuf_8_X_023:79 clkbuf_8_X_023:80 8.92439774
81 clkbuf_8_X_023:80 clkbuf_8_X_023:81 8.92439774
82 clkbuf_8_X_023:81 clkbuf_8_X_023:82 8.92439774
83 clkbuf_8_X_023:82 clkbuf_8_X_023:83 8.92439774
84 clkbuf_8_X_023:83 clkbuf_8_X_023:84 8.92439774
85 clkbuf_8_X_023:84 clkbuf_8_X_023:85 8.92439774
86 clkbuf_8_X_023:85 clkbuf_8_X_023:86 8.92439774
87 clkbuf_8_X_023:86 clkbuf_8_X_023:87 8.92439774
88 clkbuf_8_X_023:87 clkbuf_8_X_023:88 8.92439774
89 clkbuf_8_X_023:88 clkbuf_8_X_023:89 8.92439774
90 clkbuf_8_X_023:89 clkbuf_8_X_023:90 8.92439774
91 clkbuf_8_X_023:90 clkbuf_8_X_023:91 8.92439774
92 clkbuf_8_X_023:91 clkbuf_8_X_023:92 8.92439774
93 clkbuf_8_X_023:92 clkbuf_8_X_023:93 8.92439774
94 clkbuf_8_X_023:93 clkbuf_8_X_023:94 8.92439774
95 clkbuf_8_X_023:94 clkbuf_8_X_023:95 8.92439774
96 clkbuf_8_X_023:95 clkbuf_8_X_023:96 8.92439774
97 clkbuf_8_X_023:96 clkbuf_8_X_023:97 8.92439774
98 clkbuf_8_X_023:97 clkbuf_8_X_023:98 8.92439774
99 clkbuf_8_X_023:98 clkbuf_8_X_023:99 8.92439774
100 clkbuf_8_X_023:99 clkbuf_8_X_023:100 8.92439774
101 clkbuf_8_X_023:100 clkbuf_8_X_023:101 8.92439774
102 clkbuf_8_X_023:101 clkbuf_8_X_023:102 8.92439774
103 clkbuf_8_X_023:102 clkbuf_8_X_023:103 8.92439774
104 clkbuf_8_X_023:103 clkbuf_8_X_023:104 8.92439774
105 clkbuf_8_X_023:104 clkbuf_8_X_023:105 8.92439774
106 clkbuf_8_X_023:105 clkbuf_8_X_023:106 8.92439774
107 clkbuf_8_X_023:106 clkbuf_8_X_023:107 8.92439774
108 clkbuf_8_X_023:107 clkbuf_8_X_023:108 8.92439774
109 clkbuf_8_X_023:108 clkbuf_8_X_023:109 8.92439774
110 clkbuf_8_X_023:109 clkbuf_8_X_023:110 8.92439774
111 clkbuf_8_X_023:110 clkbuf_8_X_023:111 8.92439774
112 clkbuf_8_X_023:111 clkbuf_8_X_023:112 8.92439774
113 clkbuf_8_X_023:112 clkbuf_8_X_023:113 8.92439774
114 clkbuf_8_X_023:113 clkbuf_8_X_023:114 8.92439774
115 clkbuf_8_X_023:114 clkbuf_8_X_023:115 8.92439774
116 clkbuf_8_X_023:115 clkbuf_8_X_023:116 8.92439774
117 clkbuf_8_X_023:116 clkbuf_8_X_023:117 8.92439774
118 clkbuf_8_X_023:117 clkbuf_8_X_023:118 8.92439774
119 clkbuf_8_X_023:118 clkbuf_8_X_023:119 8.92439774
120 clkbuf_8_X_023:119 clkbuf_8_X_023:120 8.92439774
121 clkbuf_8_X_023:120 clkbuf_8_X_023:121 8.92439774
122 clkbuf_8_X_023:121 clkbuf_8_X_023:122 8.92439774
123 clkbuf_8_X_023:122 clkbuf_8_X_023:123 8.92439774
124 clkbuf_8_X_023:123 clkbuf_8_X_023:124 8.92439774
125 clkbuf_8_X_023:124 clkbuf_8_X_023:125 8.92439774
126 clkbuf_8_X_023:125 clkbuf_8_X_023:126 8.92439774
127 clkbuf_8_X_023:126 clkbuf_8_X_023:127 8.92439774
128 clkbuf_8_X_023:127 clkbuf_8_X_023:128 8.92439774
129 clkbuf_8_X_023:128 clkbuf_8_X_023:129 8.92439774
130 clkbuf_8_X_023:129 clkbuf_8_X_023:130 8.92439774
131 clkbuf_8_X_023:130 clkbuf_8_X_023:131 8.92439774
132 clkbuf_8_X_023:131 clkbuf_8_X_023:132 8.92439774
133 clkbuf_8_X_023:132 clkbuf_8_X_023:133 8.92439774
134 clkbuf_8_X_023:133 clkbuf_8_X_023:134 8.92439774
135 clkbuf_8_X_023:134 clkbuf_8_X_023:135 8.92439774
136 clkbuf_8_X_023:135 clkbuf_8_X_023:136 8.92439774
137 clkbuf_8_X_023:136 clkbuf_8_X_023:137 8.92439774
138 clkbuf_8_X_023:137 clkbuf_8_X_023:138 8.92439774
139 clkbuf_8_X_023:138 clkbuf_8_X_023:139 8.92439774
140 clkbuf_8_X_023:139 clkbuf_8_X_023:140 8.92439774
141 clkbuf_8_X_023:140 clkbuf_8_X_023:141 8.92439774
142 clkbuf_8_X_023:141 clkbuf_8_X_023:142 8.92439774
143 clkbuf_8_X_023:142 clkbuf_8_X_023:143 8.92439774
144 clkbuf_8_X_023:143 clkbuf_8_X_023:144 8.92439774
145 clkbuf_8_X_023:144 clkbuf_8_X_023:145 8.92439774
146 clkbuf_8_X_023:145 clkbuf_8_X_023:146 8.92439774
147 clkbuf_8_X_023:146 clkbuf_8_X_023:147 8.92439774
148 clkbuf_8_X_023:147 clkbuf_8_X_023:148 8.92439774
149 clkbuf_8_X_023:148 clkbuf_8_X_023:149 8.92439774
150 clkbuf_8_X_023:149 clkbuf_8_X_023:150 8.92439774
151 clkbuf_8_X_023:150 clkbuf_8_X_023:151 8.92439774
152 clkbuf_8_X_023:151 clkbuf_8_X_023:152 8.92439774
153 clkbuf_8_X_023:152 clkbuf_8_X_023:153 8.92439774
154 clkbuf_8_X_023:153 clkbuf_8_X_023:154 8.92439774
155 clkbuf_8_X_023:154 clkbuf_8_X_023:155 8.92439774
156 clkbuf_8_X_023:155 clkbuf_8_X_023:156 8.92439774
157 clkbuf_8_X_023:156 clkbuf_8_X_023:157 8.92439774
158 clkbuf_8_X_023:157 clkbuf_8_X_023:158 8.92439774
159 clkbuf_8_X_023:158 clkbuf_8_X_023:159 8.92439774
160 clkbuf_8_X_023:159 clkbuf_8_X_023:160 8.92439774
161 clkbuf_8_X_023:160 clkbuf_8_X_023:161 8.92439774
162 clkbuf_8_X_023:161 clkbuf_8_X_023:162 8.92439774
163 clkbuf_8_X_023:162 clkbuf_8_X_023:163 8.92439774
164 clkbuf_8_X_023:163 clkbuf_8_X_023:164 8.92439774
165 clkbuf_8_X_023:164 clkbuf_8_X_023:165 8.92439774
166 clkbuf_8_X_023:165 clkbuf_8_X_023:166 8.92439774
167 clkbuf_8_X_023:166 clkbuf_8_X_023:167 8.92439774
168 clkbuf_8_X_023:167 clkbuf_8_X_023:168 8.92439774
169 clkbuf_8_X_023:168 clkbuf_8_X_023:169 8.92439774
170 clkbuf_8_X_023:169 clkbuf_8_X_023:170 8.92439774
171 clkbuf_8_X_023:170 clkbuf_8_X_023:171 8.92439774
172 clkbuf_8_X_023:171 clkbuf_8_X_023:172 8.92439774
173 clkbuf_8_X_023:172 clkbuf_8_X_023:173 8.92439774
174 clkbuf_8_X_023:173 clkbuf_8_X_023:174 8.92439774
175 clkbuf_8_X_023:174 clkbuf_8_X_023:175 8.92439774
176 clkbuf_8_X_023:175 clkbuf_8_X_023:176 8.92439774
177 clkbuf_8_X_023:176 clkbuf_8_X_023:177 8.92439774
178 clkbuf_8_X_023:177 clkbuf_8_X_023:178 8.92439774
179 clkbuf_8_X_023:178 clkbuf_8_X_023:179 8.92439774
180 clkbuf_8_X_023:179 clkbuf_8_X_023:180 8.92439774
181 clkbuf_8_X_023:180 clkbuf_8_X_023:181 8.92439774
182 clkbuf_8_X_023:181 clkbuf_8_X_023:182 8.92439774
183 clkbuf_8_X_023:182 clkbuf_8_X_023:183 8.92439774
184 clkbuf_8_X_023:183 clkbuf_8_X_023:184 8.92439774
185 clkbuf_8_X_023:184 clkbuf_8_X_023:185 8.92439774
186 clkbuf_8_X_023:185 clkbuf_8_X_023:186 8.92439774
187 clkbuf_8_X_023:186 clkbuf_8_X_023:187 8.92439774
188 clkbuf_8_X_023:187 clkbuf_8_X_023:188 8.92439774
189 clkbuf_8_X_023:188 clkbuf_8_X_023:189 8.92439774
190 clkbuf_8_X_023:189 clkbuf_8_X_023:190 8.92439774
191 clkbuf_8_X_023:190 clkbuf_8_X_023:191 8.92439774
192 clkbuf_8_X_023:191 clkbuf_8_X_023:192 8.92439774
193 clkbuf_8_X_023:192 clkbuf_8_X_023:193 8.92439774
194 clkbuf_8_X_023:193 clkbuf_8_X_023:194 8.92439774
195 clkbuf_8_X_023:194 clkbuf_8_X_023:195 8.92439774
196 clkbuf_8_X_023:195 clkbuf_8_X_023:196 8.92439774
197 clkbuf_8_X_023:196 clkbuf_8_X_023:197 8.92439774
198 clkbuf_8_X_023:197 clkbuf_8_X_023:198 8.92439774
199 clkbuf_8_X_023:198 clkbuf_8_X_023:199 8.92439774
200 clkbuf_8_X_023:199 clkbuf_8_X_023:200 8.92439774
201 clkbuf_8_X_023:200 clkbuf_8_X_023:201 8.92439774
202 clkbuf_8_X_023:201 clkbuf_8_X_023:202 8.92439774
203 clkbuf_8_X_023:202 clkbuf_8_X_023:203 8.92439774
204 clkbuf_8_X_023:203 clkbuf_8_X_023:204 8.92439774
205 clkbuf_8_X_023:204 clkbuf_8_X_023:205 8.92439774
206 clkbuf_8_X_023:205 clkbuf_8_X_023:206 8.92439774
207 clkbuf_8_X_023:206 clkbuf_8_X_023:207 8.92439774
208 clkbuf_8_X_023:207 clkbuf_8_X_023:208 8.92439774
209 clkbuf_8_X_023:208 clkbuf_8_X_023:209 8.92439774
210 clkbuf_8_X_023:209 clkbuf_8_X_023:210 8.92439774
211 clkbuf_8_X_023:210 clkbuf_8_X_023:211 8.92439774
212 clkbuf_8_X_023:211 clkbuf_8_X_023:212 8.92439774
213 clkbuf_8_X_023:212 clkbuf_8_X_023:213 8.92439774
214 clkbuf_8_X_023:213 clkbuf_8_X_023:214 8.92439774
215 clkbuf_8_X_023:214 clkbuf_8_X_023:215 8.92439774
216 clkbuf_8_X_023:215 clkbuf_8_X_023:216 8.92439774
217 clkbuf_8_X_023:216 clkbuf_8_X_023:217 8.92439774
218 clkbuf_8_X_023:217 clkbuf_8_X_023:218 8.92439774
219 clkbuf_8_X_023:218 clkbuf_8_X_023:219 8.92439774
220 clkbuf_8_X_023:219 clkbuf_8_X_023:220 8.92439774
221 clkbuf_8_X_023:220 clkbuf_8_X_023:221 8.92439774
222 clkbuf_8_X_023:221 clkbuf_8_X_023:222 8.92439774
223 clkbuf_8_X_023:222 clkbuf_8_X_023:223 8.92439774
224 clkbuf_8_X_023:223 clkbuf_8_X_023:224 8.92439774
225 clkbuf_8_X_023:224 clkbuf_8_X_023:225 8.92439774
226 clkbuf_8_X_023:225 clkbuf_8_X_023:226 8.92439774
227 clkbuf_8_X_023:226 clkbuf_8_X_023:227 8.92439774
228 clkbuf_8_X_023:227 clkbuf_8_X_023:228 8.92439774
229 clkbuf_8_X_023:228 clkbuf_8_X_023:229 8.92439774
230 clkbuf_8_X_023:229 clkbuf_8_X_023:230 8.92439774
231 clkbuf_8_X_023:230 clkbuf_8_X_023:231 8.92439774
232 clkbuf_8_X_023:231 clkbuf_8_X_023:232 8.92439774
233 clkbuf_8_X_023:232 clkbuf_8_X_023:233 8.92439774
234 clkbuf_8_X_023:233 clkbuf_8_X_023:234 8.92439774
235 clkbuf_8_X_023:234 clkbuf_8_X_023:235 8.92439774
236 clkbuf_8_X_023:235 clkbuf_8_X_023:236 8.92439774
237 clkbuf_8_X_023:236 clkbuf_8_X_023:237 8.92439774
238 clkbuf_8_X_023:237 clkbuf_8_X_023:238 8.92439774
239 clkbuf_8_X_023:238 clkbuf_8_X_023:239 8.92439774
240 clkbuf_8_X_023:239 clkbuf_8_X_023:240 8.92439774
241 clkbuf_8_X_023:240 clkbuf_8_X_023:241 8.92439774
242 clkbuf_8_X_023:241 clkbuf_8_X_023:242 8.92439774
243 clkbuf_8_X_023:242 clkbuf_8_X_023:243 8.92439774
244 clkbuf_8_X_023:243 clkbuf_8_X_023:244 8.92439774
245 clkbuf_8_X_023:244 clkbuf_8_X_023:245 8.92439774
246 clkbuf_8_X_023:245 clkbuf_8_X_023:246 8.92439774
247 clkbuf_8_X_023:246 clkbuf_8_X_023:247 8.92439774
248 clkbuf_8_X_023:247 clkbuf_8_X_023:248 8.92439774
249 clkbuf_8_X_023:248 clkbuf_8_X_023:249 8.92439774
250 clkbuf_8_X_023:249 clkbuf_8_X_023:250 8.92439774
251 clkbuf_8_X_023:250 clkbuf_8_X_023:251 8.92439774
252 clkbuf_8_X_023:251 clkbuf_8_X_023:252 8.92439774
253 clkbuf_8_X_023:252 clkbuf_8_X_023:253 8.92439774
254 clkbuf_8_X_023:253 clkbuf_8_X_023:254 8.92439774
255 clkbuf_8_X_023:254 clkbuf_8_X_023:255 8.92439774
256 clkbuf_8_X_023:255 clkbuf_8_X_023:256 8.92439774
257 clkbuf_8_X_023:256 clkbuf_8_X_023:257 8.92439774
258 clkbuf_8_X_023:257 clkbuf_8_X_023:258 8.92439774
259 clkbuf_8_X_023:258 clkbuf_8_X_023:259 8.92439774
260 clkbuf_8_X_023:259 clkbuf_8_X_023:260 8.92439774
261 clkbuf_8_X_023:260 clkbuf_8_X_023:261 8.92439774
262 clkbuf_8_X_023:261 clkbuf_8_X_023:262 8.92439774
263 clkbuf_8_X_023:262 clkbuf_8_X_023:263 8.92439774
264 clkbuf_8_X_023:263 clkbuf_8_X_023:264 8.92439774
265 clkbuf_8_X_023:264 clkbuf_8_X_023:265 8.92439774
266 clkbuf_8_X_023:265 clkbuf_8_X_023:266 8.92439774
267 clkbuf_8_X_023:266 clkbuf_8_X_023:267 8.92439774
268 clkbuf_8_X_023:267 clkbuf_8_X_023:268 8.92439774
269 clkbuf_8_X_023:268 clkbuf_8_X_023:269 8.92439774
270 clkbuf_8_X_023:269 clkbuf_8_X_023:270 8.92439774
271 clkbuf_8_X_023:270 clkbuf_8_X_023:271 8.92439774
272 clkbuf_8_X_023:271 clkbuf_8_X_023:272 8.92439774
273 clkbuf_8_X_023:272 clkbuf_8_X_023:273 8.92439774
274 clkbuf_8_X_023:273 clkbuf_8_X_023:274 8.92439774
275 clkbuf_8_X_023:274 clkbuf_8_X_023:275 8.92439774
276 clkbuf_8_X_023:275 clkbuf_8_X_023:276 8.92439774
277 clkbuf_8_X_023:276 clkbuf_8_X_023:277 8.92439774
278 clkbuf_8_X_023:277 clkbuf_8_X_023:278 8.92439774
279 clkbuf_8_X_023:278 clkbuf_8_X_023:279 8.92439774
280 clkbuf_8_X_023:279 clkbuf_8_X_023:280 8.92439774
281 clkbuf_8_X_023:280 clkbuf_8_X_023:281 8.92439774
282 clkbuf_8_X_023:281 clkbuf_8_X_023:282 8.92439774
283 clkbuf_8_X_023:282 clkbuf_8_X_023:283 8.92439774
284 clkbuf_8_X_023:283 clkbuf_8_X_023:284 8.92439774
285 clkbuf_8_X_023:284 clkbuf_8_X_023:285 8.92439774
286 clkbuf_8_X_023:285 clkbuf_8_X_023:286 8.92439774
287 clkbuf_8_X_023:286 clkbuf_8_X_023:287 8.92439774
288 clkbuf_8_X_023:287 clkbuf_8_X_023:288 8.92439774
289 clkbuf_8_X_023:288 clkbuf_8_X_023:289 8.92439774
290 clkbuf_8_X_023:289 clkbuf_8_X_023:290 8.92439774
291 clkbuf_8_X_023:290 clkbuf_8_X_023:291 8.92439774
292 clkbuf_8_X_023:291 clkbuf_8_X_023:292 8.92439774
293 clkbuf_8_X_023:292 clkbuf_8_X_023:293 8.92439774
294 clkbuf_8_X_023:293 clkbuf_8_X_023:294 8.92439774
295 clkbuf_8_X_023:294 clkbuf_8_X_023:295 8.92439774
296 clkbuf_8_X_023:295 clkbuf_8_X_023:296 8.92439774
297 clkbuf_8_X_023:296 clkbuf_8_X_023:297 8.92439774
298 clkbuf_8_X_023:297 clkbuf_8_X_023:298 8.92439774
299 clkbuf_8_X_023:298 clkbuf_8_X_023:299 8.92439774
300 clkbuf_8_X_023:299 clkbuf_8_X_023:300 8.92439774
301 clkbuf_8_X_023:300 clkbuf_8_X_023:301 8.92439774
302 clkbuf_8_X_023:301 clkbuf_8_X_023:302 8.92439774
303 clkbuf_8_X_023:302 clkbuf_8_X_023:303 8.92439774
304 clkbuf_8_X_023:303 clkbuf_8_X_023:304 8.92439774
305 clkbuf_8_X_023:304 clkbuf_8_X_023:305 8.92439774
306 clkbuf_8_X_023:305 clkbuf_8_X_023:306 8.92439774
307 clkbuf_8_X_023:306 clkbuf_8_X_023:307 8.92439774
308 clkbuf_8_X_023:307 clkbuf_8_X_023:308 8.92439774
309 clkbuf_8_X_023:308 clkbuf_8_X_023:309 8.92439774
310 clkbuf_8_X_023:309 clkbuf_8_X_023:310 8.92439774
311 clkbuf_8_X_023:310 clkbuf_8_X_023:311 8.92439774
312 clkbuf_8_X_023:311 clkbuf_8_X_023:312 8.92439774
313 clkbuf_8_X_023:312 clkbuf_8_X_023:313 8.92439774
314 clkbuf_8_X_023:313 clkbuf_8_X_023:314 8.92439774
315 clkbuf_8_X_023:314 clkbuf_8_X_023:315 8.92439774
316 clkbuf_8_X_023:315 clkbuf_8_X_023:316 8.92439774
317 clkbuf_8_X_023:316 clkbuf_8_X_023:317 8.92439774
318 clkbuf_8_X_023:317 clkbuf_8_X_023:318 8.92439774
319 clkbuf_8_X_023:318 clkbuf_8_X_023:319 8.92439774
320 clkbuf_8_X_023:319 clkbuf_8_X_023:320 8.92439774
321 clkbuf_8_X_023:320 clkbuf_8_X_023:321 8.92439774
322 clkbuf_8_X_023:321 clkbuf_8_X_023:322 8.92439774
323 clkbuf_8_X_023:322 clkbuf_8_X_023:323 8.92439774
324 clkbuf_8_X_023:323 clkbuf_8_X_023:324 8.92439774
325 clkbuf_8_X_023:324 clkbuf_8_X_023:325 8.92439774
326 clkbuf_8_X_023:325 clkbuf_8_X_023:326 8.92439774
327 clkbuf_8_X_023:326 clkbuf_8_X_023:327 8.92439774
328 clkbuf_8_X_023:327 clkbuf_8_X_023:328 8.92439774
329 clkbuf_8_X_023:328 clkbuf_8_X_023:329 8.92439774
330 clkbuf_8_X_023:329 clkbuf_8_X_023:330 8.92439774
331 clkbuf_8_X_023:330 clkbuf_8_X_023:331 8.92439774
332 clkbuf_8_X_023:331 clkbuf_8_X_023:332 8.92439774
333 clkbuf_8_X_023:332 clkbuf_8_X_023:333 8.92439774
334 clkbuf_8_X_023:333 clkbuf_8_X_023:334 8.92439774
335 clkbuf_8_X_023:334 clkbuf_8_X_023:335 8.92439774
336 clkbuf_8_X_023:335 clkbuf_8_X_023:336 8.92439774
337 clkbuf_8_X_023:336 clkbuf_8_X_023:337 8.92439774
338 clkbuf_8_X_023:337 clkbuf_8_X_023:338 8.92439774
339 clkbuf_8_X_023:338 clkbuf_8_X_023:339 8.92439774
340 clkbuf_8_X_023:339 clkbuf_8_X_023:340 8.92439774
341 clkbuf_8_X_023:340 clkbuf_8_X_023:341 8.92439774
342 clkbuf_8_X_023:341 clkbuf_8_X_023:342 8.92439774
343 clkbuf_8_X_023:342 clkbuf_8_X_023:343 8.92439774
344 clkbuf_8_X_023:343 clkbuf_8_X_023:344 8.92439774
345 clkbuf_8_X_023:344 clkbuf_8_X_023:345 8.92439774
346 clkbuf_8_X_023:345 clkbuf_8_X_023:346 8.92439774
347 clkbuf_8_X_023:346 clkbuf_8_X_023:347 8.92439774
348 clkbuf_8_X_023:347 clkbuf_8_X_023:348 8.92439774
349 clkbuf_8_X_023:348 clkbuf_8_X_023:349 8.92439774
350 clkbuf_8_X_023:349 clkbuf_8_X_023:350 8.92439774
351 clkbuf_8_X_023:350 clkbuf_8_X_023:351 8.92439774
352 clkbuf_8_X_023:351 clkbuf_8_X_023:352 8.92439774
353 clkbuf_8_X_023:352 clkbuf_8_X_023:353 8.92439774
354 clkbuf_8_X_023:353 clkbuf_8_X_023:354 8.92439774
355 clkbuf_8_X_023:354 clkbuf_8_X_023:355 8.92439774
356 clkbuf_8_X_023:355 clkbuf_8_X_023:356 8.92439774
357 clkbuf_8_X_023:356 clkbuf_8_X_023:357 8.92439774
358 clkbuf_8_X_023:357 clkbuf_8_X_023:358 8.92439774
359 clkbuf_8_X_023:358 clkbuf_8_X_023:359 8.92439774
360 clkbuf_8_X_023:359 clkbuf_8_X_023:360 8.92439774
361 clkbuf_8_X_023:360 clkbuf_8_X_023:361 8.92439774
362 clkbuf_8_X_023:361 clkbuf_8_X_023:362 8.92439774
363 clkbuf_8_X_023:362 clkbuf_8_X_023:363 8.92439774
364 clkbuf_8_X_023:363 clkbuf_8_X_023:364 8.92439774
365 clkbuf_8_X_023:364 clkbuf_8_X_023:365 8.92439774
366 clkbuf_8_X_023:365 clkbuf_8_X_023:366 8.92439774
367 clkbuf_8_X_023:366 clkbuf_8_X_023:367 8.92439774
368 clkbuf_8_X_023:367 clkbuf_8_X_023:368 8.92439774
369 clkbuf_8_X_023:368 clkbuf_8_X_023:369 8.92439774
370 clkbuf_8_X_023:369 clkbuf_8_X_023:370 8.92439774
371 clkbuf_8_X_023:370 clkbuf_8_X_023:371 8.92439774
372 clkbuf_8_X_023:371 clkbuf_8_X_023:372 8.92439774
373 clkbuf_8_X_023:372 clkbuf_8_X_023:373 8.92439774
374 clkbuf_8_X_023:373 clkbuf_8_X_023:374 8.92439774
375 clkbuf_8_X_023:374 clkbuf_8_X_023:375 8.92439774
376 clkbuf_8_X_023:375 clkbuf_8_X_023:376 8.92439774
377 clkbuf_8_X_023:376 clkbuf_8_X_023:377 8.92439774
378 clkbuf_8_X_023:377 clkbuf_8_X_023:378 8.92439774
379 clkbuf_8_X_023:378 clkbuf_8_X_023:379 8.92439774
380 clkbuf_8_X_023:379 clkbuf_8_X_023:380 8.92439774
381 clkbuf_8_X_023:380 clkbuf_8_X_023:381 8.92439774
382 clkbuf_8_X_023:381 clkbuf_8_X_023:382 8.92439774
383 clkbuf_8_X_023:382 clkbuf_8_X_023:383 8.92439774
384 clkbuf_8_X_023:383 clkbuf_8_X_023:384 8.92439774
385 clkbuf_8_X_023:384 clkbuf_8_X_023:385 8.92439774
386 clkbuf_8_X_023:385 clkbuf_8_X_023:386 8.92439774
387 clkbuf_8_X_023:386 clkbuf_8_X_023:387 8.92439774
388 clkbuf_8_X_023:387 clkbuf_8_X_023:388 8.92439774
389 clkbuf_8_X_023:388 clkbuf_8_X_023:389 8.92439774
390 clkbuf_8_X_023:389 clkbuf_8_X_023:390 8.92439774
391 clkbuf_8_X_023:390 clkbuf_8_X_023:391 8.92439774
392 clkbuf_8_X_023:391 clkbuf_8_X_023:392 8.92439774
393 clkbuf_8_X_023:392 clkbuf_8_X_023:393 8.92439774
394 clkbuf_8_X_023:393 clkbuf_8_X_023:394 8.92439774
395 clkbuf_8_X_023:394 clkbuf_8_X_023:395 8.92439774
396 clkbuf_8_X_023:395 clkbuf_8_X_023:396 8.92439774
397 clkbuf_8_X_023:396 clkbuf_8_X_023:397 8.92439774
398 clkbuf_8_X_023:397 clkbuf_8_X_023:398 8.92439774
399 clkbuf_8_X_023:398 clkbuf_8_X_023:399 8.92439774
400 clkbuf_8_X_023:399 clkbuf_8_X_023:400 8.92439774
401 clkbuf_8_X_023:400 clkbuf_8_X_023:401 8.92439774
402 clkbuf_8_X_023:401 clkbuf_8_X_023:402 8.92439774
403 clkbuf_8_X_023:402 clkbuf_8_X_023:403 8.92439774
404 clkbuf_8_X_023:403 clkbuf_8_X_023:404 8.92439774
405 clkbuf_8_X_023:404 clkbuf_8_X_023:405 8.92439774
406 clkbuf_8_X_023:405 clkbuf_8_X_023:406 8.92439774
407 clkbuf_8_X_023:406 clkbuf_8_X_023:407 8.92439774
408 clkbuf_8_X_023:407 clkbuf_8_X_023:408 8.92439774
409 clkbuf_8_X_023:408 clkbuf_8_X_023:409 8.92439774
410 clkbuf_8_X_023:409 clkbuf_8_X_023:410 8.92439774
411 clkbuf_8_X_023:410 clkbuf_8_X_023:411 8.92439774
412 clkbuf_8_X_023:411 clkbuf_8_X_023:412 8.92439774
413 clkbuf_8_X_023:412 clkbuf_8_X_023:413 8.92439774
414 clkbuf_8_X_023:413 clkbuf_8_X_023:414 8.92439774
415 clkbuf_8_X_023:414 clkbuf_8_X_023:415 8.92439774
416 clkbuf_8_X_023:415 clkbuf_8_X_023:416 8.92439774
417 clkbuf_8_X_023:416 clkbuf_8_X_023:417 8.92439774
418 clkbuf_8_X_023:417 clkbuf_8_X_023:418 8.92439774
419 clkbuf_8_X_023:418 clkbuf_8_X_023:419 8.92439774
420 clkbuf_8_X_023:419 clkbuf_8_X_023:420 8.92439774
421 clkbuf_8_X_023:420 clkbuf_8_X_023:421 8.92439774
422 clkbuf_8_X_023:421 clkbuf_8_X_023:422 8.92439774
423 clkbuf_8_X_023:422 clkbuf_8_X_023:423 8.92439774
424 clkbuf_8_X_023:423 clkbuf_8_X_023:424 8.92439774
425 clkbuf_8_X_023:424 clkbuf_8_X_023:425 8.92439774
426 clkbuf_8_X_023:425 clkbuf_8_X_023:426 8.92439774
427 clkbuf_8_X_023:426 clkbuf_8_X_023:427 8.92439774
428 clkbuf_8_X_023:427 clkbuf_8_X_023:428 8.92439774
429 clkbuf_8_X_023:428 clkbuf_8_X_023:429 8.92439774
430 clkbuf_8_X_023:429 clkbuf_8_X_023:430 8.92439774
431 clkbuf_8_X_023:430 clkbuf_8_X_023:431 8.92439774
432 clkbuf_8_X_023:431 clkbuf_8_X_023:432 8.92439774
433 clkbuf_8_X_023:432 clkbuf_8_X_023:433 8.92439774
434 clkbuf_8_X_023:433 clkbuf_8_X_023:434 8.92439774
435 clkbuf_8_X_023:434 clkbuf_8_X_023:435 8.92439774
436 clkbuf_8_X_023:435 clkbuf_8_X_023:436 8.92439774
437 clkbuf_8_X_023:436 clkbuf_8_X_023:437 8.92439774
438 clkbuf_8_X_023:437 clkbuf_8_X_023:438 8.92439774
439 clkbuf_8_X_023:438 clkbuf_8_X_023:439 8.92439774
440 clkbuf_8_X_023:439 clkbuf_8_X_023:440 8.92439774
441 clkbuf_8_X_023:440 clkbuf_8_X_023:441 8.92439774
442 clkbuf_8_X_023:441 clkbuf_8_X_023:442 8.92439774
443 clkbuf_8_X_023:442 clkbuf_8_X_023:443 8.92439774
444 clkbuf_8_X_023:443 clkbuf_8_X_023:444 8.92439774
445 clkbuf_8_X_023:444 clkbuf_8_X_023:445 8.92439774
446 clkbuf_8_X_023:445 clkbuf_8_X_023:446 8.92439774
447 clkbuf_8_X_023:446 clkbuf_8_X_023:447 8.92439774
448 clkbuf_8_X_023:447 clkbuf_8_X_023:448 8.92439774
449 clkbuf_8_X_023:448 clkbuf_8_X_023:449 8.92439774
450 clkbuf_8_X_023:449 clkbuf_8_X_023:450 8.92439774
451 clkbuf_8_X_023:450 clkbuf_8_X_023:451 8.92439774
452 clkbuf_8_X_023:451 clkbuf_8_X_023:452 8.92439774
453 clkbuf_8_X_023:452 clkbuf_8_X_023:453 8.92439774
454 clkbuf_8_X_023:453 clkbuf_8_X_023:454 8.92439774
455 clkbuf_8_X_023:454 clkbuf_8_X_023:455 8.92439774
456 clkbuf_8_X_023:455 clkbuf_8_X_023:456 8.92439774
457 clkbuf_8_X_023:456 clkbuf_8_X_023:457 8.92439774
458 clkbuf_8_X_023:457 clkbuf_8_X_023:458 8.92439774
459 clkbuf_8_X_023:458 clkbuf_8_X_023:459 8.92439774
460 clkbuf_8_X_023:459 clkbuf_8_X_023:460 8.92439774
461 clkbuf_8_X_023:460 clkbuf_8_X_023:461 8.92439774
462 clkbuf_8_X_023:461 clkbuf_8_X_023:462 8.92439774
463 clkbuf_8_X_023:462 clkbuf_8_X_023:463 8.92439774
464 clkbuf_8_X_023:463 clkbuf_8_X_023:464 8.92439774
465 clkbuf_8_X_023:464 clkbuf_8_X_023:465 8.92439774
466 clkbuf_8_X_023:465 clkbuf_8_X_023:466 8.92439774
467 clkbuf_8_X_023:466 clkbuf_8_X_023:467 8.92439774
468 clkbuf_8_X_023:467 clkbuf_8_X_023:468 8.92439774
469 clkbuf_8_X_023:468 clkbuf_8_X_023:469 8.92439774
470 clkbuf_8_X_023:469 clkbuf_8_X_023:470 8.92439774
471 clkbuf_8_X_023:470 clkbuf_8_X_023:471 8.92439774
472 clkbuf_8_X_023:471 clkbuf_8_X_023:472 8.92439774
473 clkbuf_8_X_023:472 clkbuf_8_X_023:473 8.92439774
474 clkbuf_8_X_023:473 clkbuf_8_X_023:474 8.92439774
475 clkbuf_8_X_023:474 clkbuf_8_X_023:475 8.92439774
476 clkbuf_8_X_023:475 clkbuf_8_X_023:476 8.92439774
477 clkbuf_8_X_023:476 clkbuf_8_X_023:477 8.92439774
478 clkbuf_8_X_023:477 clkbuf_8_X_023:478 8.92439774
479 clkbuf_8_X_023:478 clkbuf_8_X_023:479 8.92439774
480 clkbuf_8_X_023:479 clkbuf_8_X_023:480 8.92439774
481 clkbuf_8_X_023:480 clkbuf_8_X_023:481 8.92439774
482 clkbuf_8_X_023:481 clkbuf_8_X_023:482 8.92439774
483 clkbuf_8_X_023:482 clkbuf_8_X_023:483 8.92439774
484 clkbuf_8_X_023:483 clkbuf_8_X_023:484 8.92439774
485 clkbuf_8_X_023:484 clkbuf_8_X_023:485 8.92439774
486 clkbuf_8_X_023:485 clkbuf_8_X_023:486 8.92439774
487 clkbuf_8_X_023:486 clkbuf_8_X_023:487 8.92439774
488 clkbuf_8_X_023:487 clkbuf_8_X_023:488 8.92439774
489 clkbuf_8_X_023:488 clkbuf_8_X_023:489 8.92439774
490 clkbuf_8_X_023:489 clkbuf_8_X_023:490 8.92439774
491 clkbuf_8_X_023:490 clkbuf_8_X_023:491 8.92439774
492 clkbuf_8_X_023:491 clkbuf_8_X_023:492 8.92439774
493 clkbuf_8_X_023:492 clkbuf_8_X_023:493 8.92439774
494 clkbuf_8_X_023:493 clkbuf_8_X_023:494 8.92439774
495 clkbuf_8_X_023:494 clkbuf_8_X_023:495 8.92439774
496 clkbuf_8_X_023:495 clkbuf_8_X_023:496 8.92439774
497 clkbuf_8_X_023:496 clkbuf_8_X_023:497 8.92439774
498 clkbuf_8_X_023:497 clkbuf_8_X_023:498 8.92439774
499 clkbuf_8_X_023:498 clkbuf_8_X_023:499 8.92439774
500 clkbuf_8_X_023:499 clkbuf_8_X_023:500 8.92439774
501 clkbuf_8_X_023:500 clkbuf_8_X_023:501 8.92439774
502 clkbuf_8_X_023:501 clkbuf_8_X_023:502 8.92439774
503 clkbuf_8_X_023:502 clkbuf_8_X_023:503 8.92439774
504 clkbuf_8_X_023:503 clkbuf_8_X_023:504 8.92439774
505 clkbuf_8_X_023:504 clkbuf_8_X_023:505 8.92439774
506 clkbuf_8_X_023:505 clkbuf_8_X_023:506 8.92439774
507 clkbuf_8_X_023:506 clkbuf_8_X_023:507 8.92439774
508 clkbuf_8_X_023:507 clkbuf_8_X_023:508 8.92439774
509 clkbuf_8_X_023:508 clkbuf_8_X_023:509 8.92439774
510 clkbuf_8_X_023:509 clkbuf_8_X_023:510 8.92439774
511 clkbuf_8_X_023:510 clkbuf_8_X_023:511 8.92439774
512 clkbuf_8_X_023:511 clkbuf_8_X_023:512 8.92439774
513 clkbuf_8_X_023:512 clkbuf_8_X_023:513 8.92439774
514 clkbuf_8_X_023:513 clkbuf_8_X_023:514 8.92439774
515 clkbuf_8_X_023:514 clkbuf_8_X_023:515 8.92439774
516 clkbuf_8_X_023:515 clkbuf_8_X_023:516 8.92439774
517 clkbuf_8_X_023:516 clkbuf_8_X_023:517 8.92439774
518 clkbuf_8_X_023:517 clkbuf_8_X_023:518 8.92439774
519 clkbuf_8_X_023:518 clkbuf_8_X_023:519 8.92439774
520 clkbuf_8_X_023:519 clkbuf_8_X_023:520 8.92439774
521 clkbuf_8_X_023:520 clkbuf_8_X_023:521 8.92439774
522 clkbuf_8_X_023:521 clkbuf_8_X_023:522 8.92439774
523 clkbuf_8_X_023:522 clkbuf_8_X_023:523 8.92439774
524 clkbuf_8_X_023:523 clkbuf_8_X_023:524 8.92439774
525 clkbuf_8_X_023:524 clkbuf_8_X_023:525 8.92439774
526 clkbuf_8_X_023:525 clkbuf_8_X_023:526 8.92439774
527 clkbuf_8_X_023:526 clkbuf_8_X_023:527 8.92439774
528 clkbuf_8_X_023:527 clkbuf_8_X_023:528 8.92439774
529 clkbuf_8_X_023:528 clkbuf_8_X_023:529 8.92439774
530 clkbuf_8_X_023:529 clkbuf_8_X_023:530 8.92439774
531 clkbuf_8_X_023:530 clkbuf_8_X_023:531 8.92439774
532 clkbuf_8_X_023:531 clkbuf_8_X_023:532 8.92439774
533 clkbuf_8_X_023:532 clkbuf_8_X_023:533 8.92439774
534 clkbuf_8_X_023:533 clkbuf_8_X_023:534 8.92439774
535 clkbuf_8_X_023:534 clkbuf_8_X_023:535 8.92439774
536 clkbuf_8_X_023:535 clkbuf_8_X_023:536 8.92439774
537 clkbuf_8_X_023:536 clkbuf_8_X_023:537 8.92439774
538 clkbuf_8_X_023:537 clkbuf_8_X_023:538 8.92439774
539 clkbuf_8_X_023:538 clkbuf_8_X_023:539 8.92439774
540 clkbuf_8_X_023:539 clkbuf_8_X_023:540 8.92439774
541 clkbuf_8_X_023:540 clkbuf_8_X_023:541 8.92439774
542 clkbuf_8_X_023:541 clkbuf_8_X_023:542 8.92439774
543 clkbuf_8_X_023:542 clkbuf_8_X_023:543 8.92439774
544 clkbuf_8_X_023:543 clkbuf_8_X_023:544 8.92439774
545 clkbuf_8_X_023:544 clkbuf_8_X_023:545 8.92439774
546 clkbuf_8_X_023:545 clkbuf_8_X_023:546 8.92439774
547 clkbuf_8_X_023:546 clkbuf_8_X_023:547 8.92439774
548 clkbuf_8_X_023:547 clkbuf_8_X_023:548 8.92439774
549 clkbuf_8_X_023:548 clkbuf_8_X_023:549 8.92439774
550 clkbuf_8_X_023:549 clkbuf_8_X_023:550 8.92439774
551 clkbuf_8_X_023:550 clkbuf_8_X_023:551 8.92439774
552 clkbuf_8_X_023:551 clkbuf_8_X_023:552 8.92439774
553 clkbuf_8_X_023:552 clkbuf_8_X_023:553 8.92439774
554 clkbuf_8_X_023:553 clkbuf_8_X_023:554 8.92439774
555 clkbuf_8_X_023:554 clkbuf_8_X_023:555 8.92439774
556 clkbuf_8_X_023:555 clkbuf_8_X_023:556 8.92439774
557 clkbuf_8_X_023:556 clkbuf_8_X_023:557 8.92439774
558 clkbuf_8_X_023:557 clkbuf_8_X_023:558 8.92439774
559 clkbuf_8_X_023:558 clkbuf_8_X_023:559 8.92439774
560 clkbuf_8_X_023:559 clkbuf_8_X_023:560 8.92439774
561 clkbuf_8_X_023:560 clkbuf_8_X_023:561 8.92439774
562 clkbuf_8_X_023:561 clkbuf_8_X_023:562 8.92439774
563 clkbuf_8_X_023:562 clkbuf_8_X_023:563 8.92439774
564 clkbuf_8_X_023:563 clkbuf_8_X_023:564 8.92439774
565 clkbuf_8_X_023:564 u1:B 0
*END
