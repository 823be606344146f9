// Written by abceff nets -seed 1
// Case net clkbuf_8_X_024: clkbuf_8 X driving a chain of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_024"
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

*D_NET clkbuf_8_X_024 438.993389
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 clkbuf_8_X_024:1 0.422109028
2 clkbuf_8_X_024:2 0.844218056
3 clkbuf_8_X_024:3 0.844218056
4 clkbuf_8_X_024:4 0.844218056
5 clkbuf_8_X_024:5 0.844218056
6 clkbuf_8_X_024:6 0.844218056
7 clkbuf_8_X_024:7 0.844218056
8 clkbuf_8_X_024:8 0.844218056
9 clkbuf_8_X_024:9 0.844218056
10 clkbuf_8_X_024:10 0.844218056
11 clkbuf_8_X_024:11 0.844218056
12 clkbuf_8_X_024:12 0.844218056
13 clkbuf_8_X_024:13 0.844218056
14 clkbuf_8_X_024:14 0.844218056
15 clkbuf_8_X_024:15 0.844218056
16 clkbuf_8_X_024:16 0.844218056
17 clkbuf_8_X_024:17 0.844218056
18 clkbuf_8_X_024:18 0.844218056
19 clkbuf_8_X_024:19 0.844218056
20 clkbuf_8_X_024:20 0.844218056
21 clkbuf_8_X_024:21 0.844218056
22 clkbuf_8_X_024:22 0.844218056
23 clkbuf_8_X_024:23 0.844218056
24 clkbuf_8_X_024:24 0.844218056
25 clkbuf_8_X_024:25 0.844218056
26 clkbuf_8_X_024:26 0.844218056
27 clkbuf_8_X_024:27 0.844218056
28 clkbuf_8_X_024:28 0.844218056
29 clkbuf_8_X_024:29 0.844218056
30 clkbuf_8_X_024:30 0.844218056
31 clkbuf_8_X_024:31 0.844218056
32 clkbuf_8_X_024:32 0.844218056
33 clkbuf_8_X_024:33 0.844218056
34 clkbuf_8_X_024:34 0.844218056
35 clkbuf_8_X_024:35 0.844218056
36 clkbuf_8_X_024:36 0.844218056
37 clkbuf_8_X_024:37 0.844218056
38 clkbuf_8_X_024:38 0.844218056
39 clkbuf_8_X_024:39 0.844218056
40 clkbuf_8_X_024:40 0.844218056
41 clkbuf_8_X_024:41 0.844218056
42 clkbuf_8_X_024:42 0.844218056
43 clkbuf_8_X_024:43 0.844218056
44 clkbuf_8_X_024:44 0.844218056
45 clkbuf_8_X_024:45 0.844218056
46 clkbuf_8_X_024:46 0.844218056
47 clkbuf_8_X_024:47 0.844218056
48 clkbuf_8_X_024:48 0.844218056
49 clkbuf_8_X_024:49 0.844218056
50 clkbuf_8_X_024:50 0.844218056
51 clkbuf_8_X_024:51 0.844218056
52 clkbuf_8_X_024:52 0.844218056
53 clkbuf_8_X_024:53 0.844218056
54 clkbuf_8_X_024:54 0.844218056
55 clkbuf_8_X_024:55 0.844218056
56 clkbuf_8_X_024:56 0.844218056
57 clkbuf_8_X_024:57 0.844218056
58 clkbuf_8_X_024:58 0.844218056
59 clkbuf_8_X_024:59 0.844218056
60 clkbuf_8_X_024:60 0.844218056
61 clkbuf_8_X_024:61 0.844218056
62 clkbuf_8_X_024:62 0.844218056
63 clkbuf_8_X_024:63 0.844218056
64 clkbuf_8_X_024:64 0.844218056
65 clkbuf_8_X_024:65 0.844218056
66 clkbuf_8_X_024:66 0.844218056
67 clkbuf_8_X_024:67 0.844218056
68 clkbuf_8_X_024:68 0.844218056
69 clkbuf_8_X_024:69 0.844218056
70 clkbuf_8_X_024:70 0.844218056
71 clkbuf_8_X_024:71 0.844218056
72 clkbuf_8_X_024:72 0.844218056
73 clkbuf_8_X_024:73 0.844218056
74 clkbuf_8_X_024:74 0.844218056
75 clkbuf_8_X_024:75 0.844218056
76 clkbuf_8_X_024:76 0.844218056
77 clkbuf_8_X_024:77 0.844218056
78 clkbuf_8_X_024:78 0.844218056
79 clkbuf_8_X_024:79 0.844218056
80 clkbuf_8_X_024:80 0.844218056
81 clkbuf_8_X_024:81 0.844218056
82 clkbuf_8_X_024:82 0.844218056
83 clkbuf_8_X_024:83 0.844218056
84 clkbuf_8_X_024:84 0.844218056
85 clkbuf_8_X_024:85 0.844218056
86 clkbuf_8_X_024:86 0.844218056
87 clkbuf_8_X_024:87 0.844218056
88 clkbuf_8_X_024:88 0.844218056
89 clkbuf_8_X_024:89 0.844218056
90 clkbuf_8_X_024:90 0.844218056
91 clkbuf_8_X_024:91 0.844218056
92 clkbuf_8_X_024:92 0.844218056
93 clkbuf_8_X_024:93 0.844218056
94 clkbuf_8_X_024:94 0.844218056
95 clkbuf_8_X_024:95 0.844218056
96 clkbuf_8_X_024:96 0.844218056
97 clkbuf_8_X_024:97 0.844218056
98 clkbuf_8_X_024:98 0.844218056
99 clkbuf_8_X_024:99 0.844218056
100 clkbuf_8_X_024:100 0.844218056
101 clkbuf_8_X_024:101 0.844218056
102 clkbuf_8_X_024:102 0.844218056
103 clkbuf_8_X_024:103 0.844218056
104 clkbuf_8_X_024:104 0.844218056
105 clkbuf_8_X_024:105 0.844218056
106 clkbuf_8_X_024:106 0.844218056
107 clkbuf_8_X_024:107 0.844218056
108 clkbuf_8_X_024:108 0.844218056
109 clkbuf_8_X_024:109 0.844218056
110 clkbuf_8_X_024:110 0.844218056
111 clkbuf_8_X_024:111 0.844218056
112 clkbuf_8_X_024:112 0.844218056
113 clkbuf_8_X_024:113 0.844218056
114 clkbuf_8_X_024:114 0.844218056
115 clkbuf_8_X_024:115 0.844218056
116 clkbuf_8_X_024:116 0.844218056
117 clkbuf_8_X_024:117 0.844218056
118 clkbuf_8_X_024:118 0.844218056
119 clkbuf_8_X_024:119 0.844218056
120 clkbuf_8_X_024:120 0.844218056
121 clkbuf_8_X_024:121 0.844218056
122 clkbuf_8_X_024:122 0.844218056
123 clkbuf_8_X_024:123 0.844218056
124 clkbuf_8_X_024:124 0.844218056
125 clkbuf_8_X_024:125 0.844218056
126 clkbuf_8_X_024:126 0.844218056
127 clkbuf_8_X_024:127 0.844218056
128 clkbuf_8_X_024:128 0.844218056
129 clkbuf_8_X_024:129 0.844218056
130 clkbuf_8_X_024:130 0.844218056
131 clkbuf_8_X_024:131 0.844218056
132 clkbuf_8_X_024:132 0.844218056
133 clkbuf_8_X_024:133 0.844218056
134 clkbuf_8_X_024:134 0.844218056
135 clkbuf_8_X_024:135 0.844218056
136 clkbuf_8_X_024:136 0.844218056
137 clkbuf_8_X_024:137 0.844218056
138 clkbuf_8_X_024:138 0.844218056
139 clkbuf_8_X_024:139 0.844218056
140 clkbuf_8_X_024:140 0.844218056
141 clkbuf_8_X_024:141 0.844218056
142 clkbuf_8_X_024:142 0.844218056
143 clkbuf_8_X_024:143 0.844218056
144 clkbuf_8_X_024:144 0.844218056
145 clkbuf_8_X_024:145 0.844218056
146 clkbuf_8_X_024:146 0.844218056
147 clkbuf_8_X_024:147 0.844218056
148 clkbuf_8_X_024:148 0.844218056
149 clkbuf_8_X_024:149 0.844218056
150 clkbuf_8_X_024:150 0.844218056
151 clkbuf_8_X_024:151 0.844218056
152 clkbuf_8_X_024:152 0.844218056
153 clkbuf_8_X_024:153 0.844218056
154 clkbuf_8_X_024:154 0.844218056
155 clkbuf_8_X_024:155 0.844218056
156 clkbuf_8_X_024:156 0.844218056
157 clkbuf_8_X_024:157 0.844218056
158 clkbuf_8_X_024:158 0.844218056
159 clkbuf_8_X_024:159 0.844218056
160 clkbuf_8_X_024:160 0.844218056
161 clkbuf_8_X_024:161 0.844218056
162 clkbuf_8_X_024:162 0.844218056
163 clkbuf_8_X_024:163 0.844218056
164 clkbuf_8_X_024:164 0.844218056
165 clkbuf_8_X_024:165 0.844218056
166 clkbuf_8_X_024:166 0.844218056
167 clkbuf_8_X_024:167 0.844218056
168 clkbuf_8_X_024:168 0.844218056
169 clkbuf_8_X_024:169 0.844218056
170 clkbuf_8_X_024:170 0.844218056
171 clkbuf_8_X_024:171 0.844218056
172 clkbuf_8_X_024:172 0.844218056
173 clkbuf_8_X_024:173 0.844218056
174 clkbuf_8_X_024:174 0.844218056
175 clkbuf_8_X_024:175 0.844218056
176 clkbuf_8_X_024:176 0.844218056
177 clkbuf_8_X_024:177 0.844218056
178 clkbuf_8_X_024:178 0.844218056
179 clkbuf_8_X_024:179 0.844218056
180 clkbuf_8_X_024:180 0.844218056
181 clkbuf_8_X_024:181 0.844218056
182 clkbuf_8_X_024:182 0.844218056
183 clkbuf_8_X_024:183 0.844218056
184 clkbuf_8_X_024:184 0.844218056
185 clkbuf_8_X_024:185 0.844218056
186 clkbuf_8_X_024:186 0.844218056
187 clkbuf_8_X_024:187 0.844218056
188 clkbuf_8_X_024:188 0.844218056
189 clkbuf_8_X_024:189 0.844218056
190 clkbuf_8_X_024:190 0.844218056
191 clkbuf_8_X_024:191 0.844218056
192 clkbuf_8_X_024:192 0.844218056
193 clkbuf_8_X_024:193 0.844218056
194 clkbuf_8_X_024:194 0.844218056
195 clkbuf_8_X_024:195 0.844218056
196 clkbuf_8_X_024:196 0.844218056
197 clkbuf_8_X_024:197 0.844218056
198 clkbuf_8_X_024:198 0.844218056
199 clkbuf_8_X_024:199 0.844218056
200 clkbuf_8_X_024:200 0.844218056
201 clkbuf_8_X_024:201 0.844218056
202 clkbuf_8_X_024:202 0.844218056
203 clkbuf_8_X_024:203 0.844218056
204 clkbuf_8_X_024:204 0.844218056
205 clkbuf_8_X_024:205 0.844218056
206 clkbuf_8_X_024:206 0.844218056
207 clkbuf_8_X_024:207 0.844218056
208 clkbuf_8_X_024:208 0.844218056
209 clkbuf_8_X_024:209 0.844218056
210 clkbuf_8_X_024:210 0.844218056
211 clkbuf_8_X_024:211 0.844218056
212 clkbuf_8_X_024:212 0.844218056
213 clkbuf_8_X_024:213 0.844218056
214 clkbuf_8_X_024:214 0.844218056
215 clkbuf_8_X_024:215 0.844218056
216 clkbuf_8_X_024:216 0.844218056
217 clkbuf_8_X_024:217 0.844218056
218 clkbuf_8_X_024:218 0.844218056
219 clkbuf_8_X_024:219 0.844218056
220 clkbuf_8_X_024:220 0.844218056
221 clkbuf_8_X_024:221 0.844218056
222 clkbuf_8_X_024:222 0.844218056
223 clkbuf_8_X_024:223 0.844218056
224 clkbuf_8_X_024:224 0.844218056
225 clkbuf_8_X_024:225 0.844218056
226 clkbuf_8_X_024:226 0.844218056
227 clkbuf_8_X_024:227 0.844218056
228 clkbuf_8_X_024:228 0.844218056
229 clkbuf_8_X_024:229 0.844218056
230 clkbuf_8_X_024:230 0.844218056
231 clkbuf_8_X_024:231 0.844218056
232 clkbuf_8_X_024:232 0.844218056
233 clkbuf_8_X_024:233 0.844218056
234 clkbuf_8_X_024:234 0.844218056
235 clkbuf_8_X_024:235 0.844218056
236 clkbuf_8_X_024:236 0.844218056
237 clkbuf_8_X_024:237 0.844218056
238 clkbuf_8_X_024:238 0.844218056
239 clkbuf_8_X_024:239 0.844218056
240 clkbuf_8_X_024:240 0.844218056
241 clkbuf_8_X_024:241 0.844218056
242 clkbuf_8_X_024:242 0.844218056
243 clkbuf_8_X_024:243 0.844218056
244 clkbuf_8_X_024:244 0.844218056
245 clkbuf_8_X_024:245 0.844218056
246 clkbuf_8_X_024:246 0.844218056
247 clkbuf_8_X_024:247 0.844218056
248 clkbuf_8_X_024:248 0.844218056
249 clkbuf_8_X_024:249 0.844218056
250 clkbuf_8_X_024:250 0.844218056
251 clkbuf_8_X_024:251 0.844218056
252 clkbuf_8_X_024:252 0.844218056
253 clkbuf_8_X_024:253 0.844218056
254 clkbuf_8_X_024:254 0.844218056
255 clkbuf_8_X_024:255 0.844218056
256 clkbuf_8_X_024:256 0.844218056
257 clkbuf_8_X_024:257 0.844218056
258 clkbuf_8_X_024:258 0.844218056
259 clkbuf_8_X_024:259 0.844218056
260 clkbuf_8_X_024:260 0.844218056
261 clkbuf_8_X_024:261 0.844218056
262 clkbuf_8_X_024:262 0.844218056
263 clkbuf_8_X_024:263 0.844218056
264 clkbuf_8_X_024:264 0.844218056
265 clkbuf_8_X_024:265 0.844218056
266 clkbuf_8_X_024:266 0.844218056
267 clkbuf_8_X_024:267 0.844218056
268 clkbuf_8_X_024:268 0.844218056
269 clkbuf_8_X_024:269 0.844218056
270 clkbuf_8_X_024:270 0.844218056
271 clkbuf_8_X_024:271 0.844218056
272 clkbuf_8_X_024:272 0.844218056
273 clkbuf_8_X_024:273 0.844218056
274 clkbuf_8_X_024:274 0.844218056
275 clkbuf_8_X_024:275 0.844218056
276 clkbuf_8_X_024:276 0.844218056
277 clkbuf_8_X_024:277 0.844218056
278 clkbuf_8_X_024:278 0.844218056
279 clkbuf_8_X_024:279 0.844218056
280 clkbuf_8_X_024:280 0.844218056
281 clkbuf_8_X_024:281 0.844218056
282 clkbuf_8_X_024:282 0.844218056
283 clkbuf_8_X_024:283 0.844218056
284 clkbuf_8_X_024:284 0.844218056
285 clkbuf_8_X_024:285 0.844218056
286 clkbuf_8_X_024:286 0.844218056
287 clkbuf_8_X_024:287 0.844218056
288 clkbuf_8_X_024:288 0.844218056
289 clkbuf_8_X_024:289 0.844218056
290 clkbuf_8_X_024:290 0.844218056
291 clkbuf_8_X_024:291 0.844218056
292 clkbuf_8_X_024:292 0.844218056
293 clkbuf_8_X_024:293 0.844218056
294 clkbuf_8_X_024:294 0.844218056
295 clkbuf_8_X_024:295 0.844218056
296 clkbuf_8_X_024:296 0.844218056
297 clkbuf_8_X_024:297 0.844218056
298 clkbuf_8_X_024:298 0.844218056
299 clkbuf_8_X_024:299 0.844218056
300 clkbuf_8_X_024:300 0.844218056
301 clkbuf_8_X_024:301 0.844218056
302 clkbuf_8_X_024:302 0.844218056
303 clkbuf_8_X_024:303 0.844218056
304 clkbuf_8_X_024:304 0.844218056
305 clkbuf_8_X_024:305 0.844218056
306 clkbuf_8_X_024:306 0.844218056
307 clkbuf_8_X_024:307 0.844218056
308 clkbuf_8_X_024:308 0.844218056
309 clkbuf_8_X_024:309 0.844218056
310 clkbuf_8_X_024:310 0.844218056
311 clkbuf_8_X_024:311 0.844218056
312 clkbuf_8_X_024:312 0.844218056
313 clkbuf_8_X_024:313 0.844218056
314 clkbuf_8_X_024:314 0.844218056
315 clkbuf_8_X_024:315 0.844218056
316 clkbuf_8_X_024:316 0.844218056
317 clkbuf_8_X_024:317 0.844218056
318 clkbuf_8_X_024:318 0.844218056
319 clkbuf_8_X_024:319 0.844218056
320 clkbuf_8_X_024:320 0.844218056
321 clkbuf_8_X_024:321 0.844218056
322 clkbuf_8_X_024:322 0.844218056
323 clkbuf_8_X_024:323 0.844218056
324 clkbuf_8_X_024:324 0.844218056
325 clkbuf_8_X_024:325 0.844218056
326 clkbuf_8_X_024:326 0.844218056
327 clkbuf_8_X_024:327 0.844218056
328 clkbuf_8_X_024:328 0.844218056
329 clkbuf_8_X_024:329 0.844218056
330 clkbuf_8_X_024:330 0.844218056
331 clkbuf_8_X_024:331 0.844218056
332 clkbuf_8_X_024:332 0.844218056
333 clkbuf_8_X_024:333 0.844218056
334 clkbuf_8_X_024:334 0.844218056
335 clkbuf_8_X_024:335 0.844218056
336 clkbuf_8_X_024:336 0.844218056
337 clkbuf_8_X_024:337 0.844218056
338 clkbuf_8_X_024:338 0.844218056
339 clkbuf_8_X_024:339 0.844218056
340 clkbuf_8_X_024:340 0.844218056
341 clkbuf_8_X_024:341 0.844218056
342 clkbuf_8_X_024:342 0.844218056
343 clkbuf_8_X_024:343 0.844218056
344 clkbuf_8_X_024:344 0.844218056
345 clkbuf_8_X_024:345 0.844218056
346 clkbuf_8_X_024:346 0.844218056
347 clkbuf_8_X_024:347 0.844218056
348 clkbuf_8_X_024:348 0.844218056
349 clkbuf_8_X_024:349 0.844218056
350 clkbuf_8_X_024:350 0.844218056
351 clkbuf_8_X_024:351 0.844218056
352 clkbuf_8_X_024:352 0.844218056
353 clkbuf_8_X_024:353 0.844218056
354 clkbuf_8_X_024:354 0.844218056
355 clkbuf_8_X_024:355 0.844218056
356 clkbuf_8_X_024:356 0.844218056
357 clkbuf_8_X_024:357 0.844218056
358 clkbuf_8_X_024:358 0.844218056
359 clkbuf_8_X_024:359 0.844218056
360 clkbuf_8_X_024:360 0.844218056
361 clkbuf_8_X_024:361 0.844218056
362 clkbuf_8_X_024:362 0.844218056
363 clkbuf_8_X_024:363 0.844218056
364 clkbuf_8_X_024:364 0.844218056
365 clkbuf_8_X_024:365 0.844218056
366 clkbuf_8_X_024:366 0.844218056
367 clkbuf_8_X_024:367 0.844218056
368 clkbuf_8_X_024:368 0.844218056
369 clkbuf_8_X_024:369 0.844218056
370 clkbuf_8_X_024:370 0.844218056
371 clkbuf_8_X_024:371 0.844218056
372 clkbuf_8_X_024:372 0.844218056
373 clkbuf_8_X_024:373 0.844218056
374 clkbuf_8_X_024:374 0.844218056
375 clkbuf_8_X_024:375 0.844218056
376 clkbuf_8_X_024:376 0.844218056
377 clkbuf_8_X_024:377 0.844218056
378 clkbuf_8_X_024:378 0.844218056
379 clkbuf_8_X_024:379 0.844218056
380 clkbuf_8_X_024:380 0.844218056
381 clkbuf_8_X_024:381 0.844218056
382 clkbuf_8_X_024:382 0.844218056
383 clkbuf_8_X_024:383 0.844218056
384 clkbuf_8_X_024:384 0.844218056
385 clkbuf_8_X_024:385 0.844218056
386 clkbuf_8_X_024:386 0.844218056
387 clkbuf_8_X_024:387 0.844218056
388 clkbuf_8_X_024:388 0.844218056
389 clkbuf_8_X_024:389 0.844218056
390 clkbuf_8_X_024:390 0.844218056
391 clkbuf_8_X_024:391 0.844218056
392 clkbuf_8_X_024:392 0.844218056
393 clkbuf_8_X_024:393 0.844218056
394 clkbuf_8_X_024:394 0.844218056
395 clkbuf_8_X_024:395 0.844218056
396 clkbuf_8_X_024:396 0.844218056
397 clkbuf_8_X_024:397 0.844218056
398 clkbuf_8_X_024:398 0.844218056
399 clkbuf_8_X_024:399 0.844218056
400 clkbuf_8_X_024:400 0.844218056
401 clkbuf_8_X_024:401 0.844218056
402 clkbuf_8_X_024:402 0.844218056
403 clkbuf_8_X_024:403 0.844218056
404 clkbuf_8_X_024:404 0.844218056
405 clkbuf_8_X_024:405 0.844218056
406 clkbuf_8_X_024:406 0.844218056
407 clkbuf_8_X_024:407 0.844218056
408 clkbuf_8_X_024:408 0.844218056
409 clkbuf_8_X_024:409 0.844218056
410 clkbuf_8_X_024:410 0.844218056
411 clkbuf_8_X_024:411 0.844218056
412 clkbuf_8_X_024:412 0.844218056
413 clkbuf_8_X_024:413 0.844218056
414 clkbuf_8_X_024:414 0.844218056
415 clkbuf_8_X_024:415 0.844218056
416 clkbuf_8_X_024:416 0.844218056
417 clkbuf_8_X_024:417 0.844218056
418 clkbuf_8_X_024:418 0.844218056
419 clkbuf_8_X_024:419 0.844218056
420 clkbuf_8_X_024:420 0.844218056
421 clkbuf_8_X_024:421 0.844218056
422 clkbuf_8_X_024:422 0.844218056
423 clkbuf_8_X_024:423 0.844218056
424 clkbuf_8_X_024:424 0.844218056
425 clkbuf_8_X_024:425 0.844218056
426 clkbuf_8_X_024:426 0.844218056
427 clkbuf_8_X_024:427 0.844218056
428 clkbuf_8_X_024:428 0.844218056
429 clkbuf_8_X_024:429 0.844218056
430 clkbuf_8_X_024:430 0.844218056
431 clkbuf_8_X_024:431 0.844218056
432 clkbuf_8_X_024:432 0.844218056
433 clkbuf_8_X_024:433 0.844218056
434 clkbuf_8_X_024:434 0.844218056
435 clkbuf_8_X_024:435 0.844218056
436 clkbuf_8_X_024:436 0.844218056
437 clkbuf_8_X_024:437 0.844218056
438 clkbuf_8_X_024:438 0.844218056
439 clkbuf_8_X_024:439 0.844218056
440 clkbuf_8_X_024:440 0.844218056
441 clkbuf_8_X_024:441 0.844218056
442 clkbuf_8_X_024:442 0.844218056
443 clkbuf_8_X_024:443 0.844218056
444 clkbuf_8_X_024:444 0.844218056
445 clkbuf_8_X_024:445 0.844218056
446 clkbuf_8_X_024:446 0.844218056
447 clkbuf_8_X_024:447 0.844218056
448 clkbuf_8_X_024:448 0.844218056
449 clkbuf_8_X_024:449 0.844218056
450 clkbuf_8_X_024:450 0.844218056
451 clkbuf_8_X_024:451 0.844218056
452 clkbuf_8_X_024:452 0.844218056
453 clkbuf_8_X_024:453 0.844218056
454 clkbuf_8_X_024:454 0.844218056
455 clkbuf_8_X_024:455 0.844218056
456 clkbuf_8_X_024:456 0.844218056
457 clkbuf_8_X_024:457 0.844218056
458 clkbuf_8_X_024:458 0.844218056
459 clkbuf_8_X_024:459 0.844218056
460 clkbuf_8_X_024:460 0.844218056
461 clkbuf_8_X_024:461 0.844218056
462 clkbuf_8_X_024:462 0.844218056
463 clkbuf_8_X_024:463 0.844218056
464 clkbuf_8_X_024:464 0.844218056
465 clkbuf_8_X_024:465 0.844218056
466 clkbuf_8_X_024:466 0.844218056
467 clkbuf_8_X_024:467 0.844218056
468 clkbuf_8_X_024:468 0.844218056
469 clkbuf_8_X_024:469 0.844218056
470 clkbuf_8_X_024:470 0.844218056
471 clkbuf_8_X_024:471 0.844218056
472 clkbuf_8_X_024:472 0.844218056
473 clkbuf_8_X_024:473 0.844218056
474 clkbuf_8_X_024:474 0.844218056
475 clkbuf_8_X_024:475 0.844218056
476 clkbuf_8_X_024:476 0.844218056
477 clkbuf_8_X_024:477 0.844218056
478 clkbuf_8_X_024:478 0.844218056
479 clkbuf_8_X_024:479 0.844218056
480 clkbuf_8_X_024:480 0.844218056
481 clkbuf_8_X_024:481 0.844218056
482 clkbuf_8_X_024:482 0.844218056
483 clkbuf_8_X_024:483 0.844218056
484 clkbuf_8_X_024:484 0.844218056
485 clkbuf_8_X_024:485 0.844218056
486 clkbuf_8_X_024:486 0.844218056
487 clkbuf_8_X_024:487 0.844218056
488 clkbuf_8_X_024:488 0.844218056
489 clkbuf_8_X_024:489 0.844218056
490 clkbuf_8_X_024:490 0.844218056
491 clkbuf_8_X_024:491 0.844218056
492 clkbuf_8_X_024:492 0.844218056
493 clkbuf_8_X_024:493 0.844218056
494 clkbuf_8_X_024:494 0.844218056
495 clkbuf_8_X_024:495 0.844218056
496 clkbuf_8_X_024:496 0.844218056
497 clkbuf_8_X_024:497 0.844218056
498 clkbuf_8_X_024:498 0.844218056
499 clkbuf_8_X_024:499 0.844218056
500 clkbuf_8_X_024:500 0.844218056
501 clkbuf_8_X_024:501 0.844218056
502 clkbuf_8_X_024:502 0.844218056
503 clkbuf_8_X_024:503 0.844218056
504 clkbuf_8_X_024:504 0.844218056
505 clkbuf_8_X_024:505 0.844218056
506 clkbuf_8_X_024:506 0.844218056
507 clkbuf_8_X_024:507 0.844218056
508 clkbuf_8_X_024:508 0.844218056
509 clkbuf_8_X_024:509 0.844218056
510 clkbuf_8_X_024:510 0.844218056
511 clkbuf_8_X_024:511 0.844218056
512 clkbuf_8_X_024:512 0.844218056
513 clkbuf_8_X_024:513 0.844218056
514 clkbuf_8_X_024:514 0.844218056
515 clkbuf_8_X_024:515 0.844218056
516 clkbuf_8_X_024:516 0.844218056
517 clkbuf_8_X_024:517 0.844218056
518 clkbuf_8_X_024:518 0.844218056
519 clkbuf_8_X_024:519 0.844218056
520 clkbuf_8_X_024:520 0.844218056
521 clkbuf_8_X_024:521 0.422109028
*RES
1 u0:X clkbuf_8_X_024:1 0
2 clkbuf_8_X_024:1 clkbuf_8_X_024:2 8.89473272
3 clkbuf_8_X_024:2 clkbuf_8_X_024:3 8.89473272
4 clkbuf_8_X_024:3 clkbuf_8_X_024:4 8.89473272
5 clkbuf_8_X_024:4 clkbuf_8_X_024:5 8.89473272
6 clkbuf_8_X_024:5 clkbuf_8_X_024:6 8.89473272
7 clkbuf_8_X_024:6 clkbuf_8_X_024:7 8.89473272
8 clkbuf_8_X_024:7 clkbuf_8_X_024:8 8.89473272
9 clkbuf_8_X_024:8 clkbuf_8_X_024:9 8.89473272
10 clkbuf_8_X_024:9 clkbuf_8_X_024:10 8.89473272
11 clkbuf_8_X_024:10 clkbuf_8_X_024:11 8.89473272
12 clkbuf_8_X_024:11 clkbuf_8_X_024:12 8.89473272
13 clkbuf_8_X_024:12 clkbuf_8_X_024:13 8.89473272
14 clkbuf_8_X_024:13 clkbuf_8_X_024:14 8.89473272
15 clkbuf_8_X_024:14 clkbuf_8_X_024:15 8.89473272
16 clkbuf_8_X_024:15 clkbuf_8_X_024:16 8.89473272
17 clkbuf_8_X_024:16 clkbuf_8_X_024:17 8.89473272
18 clkbuf_8_X_024:17 clkbuf_8_X_024:18 8.89473272
19 clkbuf_8_X_024:18 clkbuf_8_X_024:19 8.89473272
20 clkbuf_8_X_024:19 clkbuf_8_X_024:20 8.89473272
21 clkbuf_8_X_024:20 clkbuf_8_X_024:21 8.89473272
22 clkbuf_8_X_024:21 clkbuf_8_X_024:22 8.89473272
23 clkbuf_8_X_024:22 clkbuf_8_X_024:23 8.89473272
24 clkbuf_8_X_024:23 clkbuf_8_X_024:24 8.89473272
25 clkbuf_8_X_024:24 clkbuf_8_X_024:25 8.89473272
26 clkbuf_8_X_024:25 clkbuf_8_X_024:26 8.89473272
27 clkbuf_8_X_024:26 clkbuf_8_X_024:27 8.89473272
28 clkbuf_8_X_024:27 clkbuf_8_X_024:28 8.89473272
29 clkbuf_8_X_024:28 clkbuf_8_X_024:29 8.89473272
30 clkbuf_8_X_024:29 clkbuf_8_X_024:30 8.89473272
31 clkbuf_8_X_024:30 clkbuf_8_X_024:31 8.89473272
32 clkbuf_8_X_024:31 clkbuf_8_X_024:32 8.89473272
33 clkbuf_8_X_024:32 clkbuf_8_X_024:33 8.89473272
34 clkbuf_8_X_024:33 clkbuf_8_X_024:34 8.89473272
35 clkbuf_8_X_024:34 clkbuf_8_X_024:35 8.89473272
36 clkbuf_8_X_024:35 clkbuf_8_X_024:36 8.89473272
37 clkbuf_8_X_024:36 clkbuf_8_X_024:37 8.89473272
38 clkbuf_8_X_024:37 clkbuf_8_X_024:38 8.89473272
39 clkbuf_8_X_024:38 clkbuf_8_X_024:39 8.89473272
40 clkbuf_8_X_024:39 clkbuf_8_X_024:40 8.89473272
41 clkbuf_8_X_024:40 clkbuf_8_X_024:41 8.89473272
42 clkbuf_8_X_024:41 clkbuf_8_X_024:42 8.89473272
43 clkbuf_8_X_024:42 clkbuf_8_X_024:43 8.89473272
44 clkbuf_8_X_024:43 clkbuf_8_X_024:44 8.89473272
45 clkbuf_8_X_024:44 clkbuf_8_X_024:45 8.89473272
46 clkbuf_8_X_024:45 clkbuf_8_X_024:46 8.89473272
47 clkbuf_8_X_024:46 clkbuf_8_X_024:47 8.89473272
48 clkbuf_8_X_024:47 clkbuf_8_X_024:48 8.89473272
49 clkbuf_8_X_024:48 clkbuf_8_X_024:49 8.89473272
50 clkbuf_8_X_024:49 clkbuf_8_X_024:50 8.89473272
51 clkbuf_8_X_024:50 clkbuf_8_X_024:51 8.89473272
52 clkbuf_8_X_024:51 clkbuf_8_X_024:52 8.89473272
53 clkbuf_8_X_024:52 clkbuf_8_X_024:53 8.89473272
54 clkbuf_8_X_024:53 clkbuf_8_X_024:54 8.89473272
55 clkbuf_8_X_024:54 clkbuf_8_X_024:55 8.89473272
56 clkbuf_8_X_024:55 clkbuf_8_X_024:56 8.89473272
57 clkbuf_8_X_024:56 clkbuf_8_X_024:57 8.89473272
58 clkbuf_8_X_024:57 clkbuf_8_X_024:58 8.89473272
59 clkbuf_8_X_024:58 clkbuf_8_X_024:59 8.89473272
60 clkbuf_8_X_024:59 clkbuf_8_X_024:60 8.89473272
61 clkbuf_8_X_024:60 clkbuf_8_X_024:61 8.89473272
62 clkbuf_8_X_024:61 clkbuf_8_X_024:62 8.89473272
63 clkbuf_8_X_024:62 clkbuf_8_X_024:63 8.89473272
64 clkbuf_8_X_024:63 clkbuf_8_X_024:64 8.89473272
65 clkbuf_8_X_024:64 clkbuf_8_X_024:65 8.89473272
66 clkbuf_8_X_024:65 clkbuf_8_X_024:66 8.89473272
67 clkbuf_8_X_024:66 clkbuf_8_X_024:67 8.89473272
68 clkbuf_8_X_024:67 clkbuf_8_X_024:68 8.89473272
69 clkbuf_8_X_024:68 clkbuf_8_X_024:69 8.89473272
70 clkbuf_8_X_024:69 clkbuf_8_X_024:70 8.89473272
71 clkbuf_8_X_024:70 clkbuf_8_X_024:71 8.89473272
72 clkbuf_8_X_024:71 clkbuf_8_X_024:72 8.89473272
73 clkbuf_8_X_024:72 clkbuf_8_X_024:73 8.89473272
74 clkbuf_8_X_024:73 clkbuf_8_X_024:74 8.89473272
75 clkbuf_8_X_024:74 clkbuf_8_X_024:75 8.89473272
76 clkbuf_8_X_024:75 clkbuf_8_X_024:76 8.89473272
77 clkbuf_8_X_024:76 clkbuf_8_X_024:77 8.89473272
78 clkbuf_8_X_024:77 clkbuf_8_X_024:78 8.89473272
79 clkbuf_8_X_024:78 clkbuf_8_X_024:79 8.89473272
80 clkbuf_8_X_024:79 clkbuf_8_X_024:80 8.89473272
81 clkbuf_8_X_024:80 clkbuf_8_X_024:81 8.89473272
82 clkbuf_8_X_024:81 clkbuf_8_X_024:82 8.89473272
83 clkbuf_8_X_024:82 clkbuf_8_X_024:83 8.89473272
84 clkbuf_8_X_024:83 clkbuf_8_X_024:84 8.89473272
85 clkbuf_8_X_024:84 clkbuf_8_X_024:85 8.89473272
86 clkbuf_8_X_024:85 clkbuf_8_X_024:86 8.89473272
87 clkbuf_8_X_024:86 clkbuf_8_X_024:87 8.89473272
88 clkbuf_8_X_024:87 clkbuf_8_X_024:88 8.89473272
89 clkbuf_8_X_024:88 clkbuf_8_X_024:89 8.89473272
90 clkbuf_8_X_024:89 clkbuf_8_X_024:90 8.89473272
91 clkbuf_8_X_024:90 clkbuf_8_X_024:91 8.89473272
92 clkbuf_8_X_024:91 clkbuf_8_X_024:92 8.89473272
93 clkbuf_8_X_024:92 clkbuf_8_X_024:93 8.89473272
94 clkbuf_8_X_024:93 clkbuf_8_X_024:94 8.89473272
95 clkbuf_8_X_024:94 clkbuf_8_X_024:95 8.89473272
96 clkbuf_8_X_024:95 clkbuf_8_X_024:96 8.89473272
97 clkbuf_8_X_024:96 clkbuf_8_X_024:97 8.89473272
98 clkbuf_8_X_024:97 clkbuf_8_X_024:98 8.89473272
99 clkbuf_8_X_024:98 clkbuf_8_X_024:99 8.89473272
100 clkbuf_8_X_024:99 clkbuf_8_X_024:100 8.89473272
101 clkbuf_8_X_024:100 clkbuf_8_X_024:101 8.89473272
102 clkbuf_8_X_024:101 clkbuf_8_X_024:102 8.89473272
103 clkbuf_8_X_024:102 clkbuf_8_X_024:103 8.89473272
104 clkbuf_8_X_024:103 clkbuf_8_X_024:104 8.89473272
105 clkbuf_8_X_024:104 clkbuf_8_X_024:105 8.89473272
106 clkbuf_8_X_024:105 clkbuf_8_X_024:106 8.89473272
107 clkbuf_8_X_024:106 clkbuf_8_X_024:107 8.89473272
108 clkbuf_8_X_024:107 clkbuf_8_X_024:108 8.89473272
109 clkbuf_8_X_024:108 clkbuf_8_X_024:109 8.89473272
110 clkbuf_8_X_024:109 clkbuf_8_X_024:110 8.89473272
111 clkbuf_8_X_024:110 clkbuf_8_X_024:111 8.89473272
112 clkbuf_8_X_024:111 clkbuf_8_X_024:112 8.89473272
113 clkbuf_8_X_024:112 clkbuf_8_X_024:113 8.89473272
114 clkbuf_8_X_024:113 clkbuf_8_X_024:114 8.89473272
115 clkbuf_8_X_024:114 clkbuf_8_X_024:115 8.89473272
116 clkbuf_8_X_024:115 clkbuf_8_X_024:116 8.89473272
117 clkbuf_8_X_024:116 clkbuf_8_X_024:117 8.89473272
118 clkbuf_8_X_024:117 clkbuf_8_X_024:118 8.89473272
119 clkbuf_8_X_024:118 clkbuf_8_X_024:119 8.89473272
120 clkbuf_8_X_024:119 clkbuf_8_X_024:120 8.89473272
121 clkbuf_8_X_024:120 clkbuf_8_X_024:121 8.89473272
122 clkbuf_8_X_024:121 clkbuf_8_X_024:122 8.89473272
123 clkbuf_8_X_024:122 clkbuf_8_X_024:123 8.89473272
124 clkbuf_8_X_024:123 clkbuf_8_X_024:124 8.89473272
125 clkbuf_8_X_024:124 clkbuf_8_X_024:125 8.89473272
126 clkbuf_8_X_024:125 clkbuf_8_X_024:126 8.89473272
127 clkbuf_8_X_024:126 clkbuf_8_X_024:127 8.89473272
128 clkbuf_8_X_024:127 clkbuf_8_X_024:128 8.89473272
129 clkbuf_8_X_024:128 clkbuf_8_X_024:129 8.89473272
130 clkbuf_8_X_024:129 clkbuf_8_X_024:130 8.89473272
131 clkbuf_8_X_024:130 clkbuf_8_X_024:131 8.89473272
132 clkbuf_8_X_024:131 clkbuf_8_X_024:132 8.89473272
133 clkbuf_8_X_024:132 clkbuf_8_X_024:133 8.89473272
134 clkbuf_8_X_024:133 clkbuf_8_X_024:134 8.89473272
135 clkbuf_8_X_024:134 clkbuf_8_X_024:135 8.89473272
136 clkbuf_8_X_024:135 clkbuf_8_X_024:136 8.89473272
137 clkbuf_8_X_024:136 clkbuf_8_X_024:137 8.89473272
138 clkbuf_8_X_024:137 clkbuf_8_X_024:138 8.89473272
139 clkbuf_8_X_024:138 clkbuf_8_X_024:139 8.89473272
140 clkbuf_8_X_024:139 clkbuf_8_X_024:140 8.89473272
141 clkbuf_8_X_024:140 clkbuf_8_X_024:141 8.89473272
142 clkbuf_8_X_024:141 clkbuf_8_X_024:142 8.89473272
143 clkbuf_8_X_024:142 clkbuf_8_X_024:143 8.89473272
144 clkbuf_8_X_024:143 clkbuf_8_X_024:144 8.89473272
145 clkbuf_8_X_024:144 clkbuf_8_X_024:145 8.89473272
146 clkbuf_8_X_024:145 clkbuf_8_X_024:146 8.89473272
147 clkbuf_8_X_024:146 clkbuf_8_X_024:147 8.89473272
148 clkbuf_8_X_024:147 clkbuf_8_X_024:148 8.89473272
149 clkbuf_8_X_024:148 clkbuf_8_X_024:149 8.89473272
150 clkbuf_8_X_024:149 clkbuf_8_X_024:150 8.89473272
151 clkbuf_8_X_024:150 clkbuf_8_X_024:151 8.89473272
152 clkbuf_8_X_024:151 clkbuf_8_X_024:152 8.89473272
153 clkbuf_8_X_024:152 clkbuf_8_X_024:153 8.89473272
154 clkbuf_8_X_024:153 clkbuf_8_X_024:154 8.89473272
155 clkbuf_8_X_024:154 clkbuf_8_X_024:155 8.89473272
156 clkbuf_8_X_024:155 clkbuf_8_X_024:156 8.89473272
157 clkbuf_8_X_024:156 clkbuf_8_X_024:157 8.89473272
158 clkbuf_8_X_024:157 clkbuf_8_X_024:158 8.89473272
159 clkbuf_8_X_024:158 clkbuf_8_X_024:159 8.89473272
160 clkbuf_8_X_024:159 clkbuf_8_X_024:160 8.89473272
161 clkbuf_8_X_024:160 clkbuf_8_X_024:161 8.89473272
162 clkbuf_8_X_024:161 clkbuf_8_X_024:162 8.89473272
163 clkbuf_8_X_024:162 clkbuf_8_X_024:163 8.89473272
164 clkbuf_8_X_024:163 clkbuf_8_X_024:164 8.89473272
165 clkbuf_8_X_024:164 clkbuf_8_X_024:165 8.89473272
166 clkbuf_8_X_024:165 clkbuf_8_X_024:166 8.89473272
167 clkbuf_8_X_024:166 clkbuf_8_X_024:167 8.89473272
168 clkbuf_8_X_024:167 clkbuf_8_X_024:168 8.89473272
169 clkbuf_8_X_024:168 clkbuf_8_X_024:169 8.89473272
170 clkbuf_8_X_024:169 clkbuf_8_X_024:170 8.89473272
171 clkbuf_8_X_024:170 clkbuf_8_X_024:171 8.89473272
172 clkbuf_8_X_024:171 clkbuf_8_X_024:172 8.89473272
173 clkbuf_8_X_024:172 clkbuf_8_X_024:173 8.89473272
174 clkbuf_8_X_024:173 clkbuf_8_X_024:174 8.89473272
175 clkbuf_8_X_024:174 clkbuf_8_X_024:175 8.89473272
176 clkbuf_8_X_024:175 clkbuf_8_X_024:176 8.89473272
177 clkbuf_8_X_024:176 clkbuf_8_X_024:177 8.89473272
178 clkbuf_8_X_024:177 clkbuf_8_X_024:178 8.89473272
179 clkbuf_8_X_024:178 clkbuf_8_X_024:179 8.89473272
180 clkbuf_8_X_024:179 clkbuf_8_X_024:180 8.89473272
181 clkbuf_8_X_024:180 clkbuf_8_X_024:181 8.89473272
182 clkbuf_8_X_024:181 clkbuf_8_X_024:182 8.89473272
183 clkbuf_8_X_024:182 clkbuf_8_X_024:183 8.89473272
184 clkbuf_8_X_024:183 clkbuf_8_X_024:184 8.89473272
185 clkbuf_8_X_024:184 clkbuf_8_X_024:185 8.89473272
186 clkbuf_8_X_024:185 clkbuf_8_X_024:186 8.89473272
187 clkbuf_8_X_024:186 clkbuf_8_X_024:187 8.89473272
188 clkbuf_8_X_024:187 clkbuf_8_X_024:188 8.89473272
189 clkbuf_8_X_024:188 clkbuf_8_X_024:189 8.89473272
190 clkbuf_8_X_024:189 clkbuf_8_X_024:190 8.89473272
191 clkbuf_8_X_024:190 clkbuf_8_X_024:191 8.89473272
192 clkbuf_8_X_024:191 clkbuf_8_X_024:192 8.89473272
193 clkbuf_8_X_024:192 clkbuf_8_X_024:193 8.89473272
194 clkbuf_8_X_024:193 clkbuf_8_X_024:194 8.89473272
195 clkbuf_8_X_024:194 clkbuf_8_X_024:195 8.89473272
196 clkbuf_8_X_024:195 clkbuf_8_X_024:196 8.89473272
197 clkbuf_8_X_024:196 clkbuf_8_X_024:197 8.89473272
198 clkbuf_8_X_024:197 clkbuf_8_X_024:198 8.89473272
199 clkbuf_8_X_024:198 clkbuf_8_X_024:199 8.89473272
200 clkbuf_8_X_024:199 clkbuf_8_X_024:200 8.89473272
201 clkbuf_8_X_024:200 clkbuf_8_X_024:201 8.89473272
202 clkbuf_8_X_024:201 clkbuf_8_X_024:202 8.89473272
203 clkbuf_8_X_024:202 clkbuf_8_X_024:203 8.89473272
204 clkbuf_8_X_024:203 clkbuf_8_X_024:204 8.89473272
205 clkbuf_8_X_024:204 clkbuf_8_X_024:205 8.89473272
206 clkbuf_8_X_024:205 clkbuf_8_X_024:206 8.89473272
207 clkbuf_8_X_024:206 clkbuf_8_X_024:207 8.89473272
208 clkbuf_8_X_024:207 clkbuf_8_X_024:208 8.89473272
209 clkbuf_8_X_024:208 clkbuf_8_X_024:209 8.89473272
210 clkbuf_8_X_024:209 clkbuf_8_X_024:210 8.89473272
211 clkbuf_8_X_024:210 clkbuf_8_X_024:211 8.89473272
212 clkbuf_8_X_024:211 clkbuf_8_X_024:212 8.89473272
213 clkbuf_8_X_024:212 clkbuf_8_X_024:213 8.89473272
214 clkbuf_8_X_024:213 clkbuf_8_X_024:214 8.89473272
215 clkbuf_8_X_024:214 clkbuf_8_X_024:215 8.89473272
216 clkbuf_8_X_024:215 clkbuf_8_X_024:216 8.89473272
217 clkbuf_8_X_024:216 clkbuf_8_X_024:217 8.89473272
218 clkbuf_8_X_024:217 clkbuf_8_X_024:218 8.89473272
219 clkbuf_8_X_024:218 clkbuf_8_X_024:219 8.89473272
220 clkbuf_8_X_024:219 clkbuf_8_X_024:220 8.89473272
221 clkbuf_8_X_024:220 clkbuf_8_X_024:221 8.89473272
222 clkbuf_8_X_024:221 clkbuf_8_X_024:222 8.89473272
223 clkbuf_8_X_024:222 clkbuf_8_X_024:223 8.89473272
224 clkbuf_8_X_024:223 clkbuf_8_X_024:224 8.89473272
225 clkbuf_8_X_024:224 clkbuf_8_X_024:225 8.89473272
226 clkbuf_8_X_024:225 clkbuf_8_X_024:226 8.89473272
227 clkbuf_8_X_024:226 clkbuf_8_X_024:227 8.89473272
228 clkbuf_8_X_024:227 clkbuf_8_X_024:228 8.89473272
229 clkbuf_8_X_024:228 clkbuf_8_X_024:229 8.89473272
230 clkbuf_8_X_024:229 clkbuf_8_X_024:230 8.89473272
231 clkbuf_8_X_024:230 clkbuf_8_X_024:231 8.89473272
232 clkbuf_8_X_024:231 clkbuf_8_X_024:232 8.89473272
233 clkbuf_8_X_024:232 clkbuf_8_X_024:233 8.89473272
234 clkbuf_8_X_024:233 clkbuf_8_X_024:234 8.89473272
235 clkbuf_8_X_024:234 clkbuf_8_X_024:235 8.89473272
236 clkbuf_8_X_024:235 clkbuf_8_X_024:236 8.89473272
237 clkbuf_8_X_024:236 clkbuf_8_X_024:237 8.89473272
238 clkbuf_8_X_024:237 clkbuf_8_X_024:238 8.89473272
239 clkbuf_8_X_024:238 clkbuf_8_X_024:239 8.89473272
240 clkbuf_8_X_024:239 clkbuf_8_X_024:240 8.89473272
241 clkbuf_8_X_024:240 clkbuf_8_X_024:241 8.89473272
242 clkbuf_8_X_024:241 clkbuf_8_X_024:242 8.89473272
243 clkbuf_8_X_024:242 clkbuf_8_X_024:243 8.89473272
244 clkbuf_8_X_024:243 clkbuf_8_X_024:244 8.89473272
245 clkbuf_8_X_024:244 clkbuf_8_X_024:245 8.89473272
246 clkbuf_8_X_024:245 clkbuf_8_X_024:246 8.89473272
247 clkbuf_8_X_024:246 clkbuf_8_X_024:247 8.89473272
248 clkbuf_8_X_024:247 clkbuf_8_X_024:248 8.89473272
249 clkbuf_8_X_024:248 clkbuf_8_X_024:249 8.89473272
250 clkbuf_8_X_024:249 clkbuf_8_X_024:250 8.89473272
251 clkbuf_8_X_024:250 clkbuf_8_X_024:251 8.89473272
252 clkbuf_8_X_024:251 clkbuf_8_X_024:252 8.89473272
253 clkbuf_8_X_024:252 clkbuf_8_X_024:253 8.89473272
254 clkbuf_8_X_024:253 clkbuf_8_X_024:254 8.89473272
255 clkbuf_8_X_024:254 clkbuf_8_X_024:255 8.89473272
256 clkbuf_8_X_024:255 clkbuf_8_X_024:256 8.89473272
257 clkbuf_8_X_024:256 clkbuf_8_X_024:257 8.89473272
258 clkbuf_8_X_024:257 clkbuf_8_X_024:258 8.89473272
259 clkbuf_8_X_024:258 clkbuf_8_X_024:259 8.89473272
260 clkbuf_8_X_024:259 clkbuf_8_X_024:260 8.89473272
261 clkbuf_8_X_024:260 clkbuf_8_X_024:261 8.89473272
262 clkbuf_8_X_024:261 u1:A 0
263 clkbuf_8_X_024:261 clkbuf_8_X_024:262 8.89473272
264 clkbuf_8_X_024:262 clkbuf_8_X_024:263 8.89473272
265 clkbuf_8_X_024:263 clkbuf_8_X_024:264 8.89473272
266 clkbuf_8_X_024:264 clkbuf_8_X_024:265 8.89473272
267 clkbuf_8_X_024:265 clkbuf_8_X_024:266 8.89473272
268 clkbuf_8_X_024:266 clkbuf_8_X_024:267 8.89473272
269 clkbuf_8_X_024:267 clkbuf_8_X_024:268 8.89473272
270 clkbuf_8_X_024:268 clkbuf_8_X_024:269 8.89473272
271 clkbuf_8_X_024:269 clkbuf_8_X_024:270 8.89473272
272 clkbuf_8_X_024:270 clkbuf_8_X_024:271 8.89473272
273 clkbuf_8_X_024:271 clkbuf_8_X_024:272 8.89473272
274 clkbuf_8_X_024:272 clkbuf_8_X_024:273 8.89473272
275 clkbuf_8_X_024:273 clkbuf_8_X_024:274 8.89473272
276 clkbuf_8_X_024:274 clkbuf_8_X_024:275 8.89473272
277 clkbuf_8_X_024:275 clkbuf_8_X_024:276 8.89473272
278 clkbuf_8_X_024:276 clkbuf_8_X_024:277 8.89473272
279 clkbuf_8_X_024:277 clkbuf_8_X_024:278 8.89473272
280 clkbuf_8_X_024:278 clkbuf_8_X_024:279 8.89473272
281 clkbuf_8_X_024:279 clkbuf_8_X_024:280 8.89473272
282 clkbuf_8_X_024:280 clkbuf_8_X_024:281 8.89473272
283 clkbuf_8_X_024:281 clkbuf_8_X_024:282 8.89473272
284 clkbuf_8_X_024:282 clkbuf_8_X_024:283 8.89473272
285 clkbuf_8_X_024:283 clkbuf_8_X_024:284 8.89473272
286 clkbuf_8_X_024:284 clkbuf_8_X_024:285 8.89473272
287 clkbuf_8_X_024:285 clkbuf_8_X_024:286 8.89473272
288 clkbuf_8_X_024:286 clkbuf_8_X_024:287 8.89473272
289 clkbuf_8_X_024:287 clkbuf_8_X_024:288 8.89473272
290 clkbuf_8_X_024:288 clkbuf_8_X_024:289 8.89473272
291 clkbuf_8_X_024:289 clkbuf_8_X_024:290 8.89473272
292 clkbuf_8_X_024:290 clkbuf_8_X_024:291 8.89473272
293 clkbuf_8_X_024:291 clkbuf_8_X_024:292 8.89473272
294 clkbuf_8_X_024:292 clkbuf_8_X_024:293 8.89473272
295 clkbuf_8_X_024:293 clkbuf_8_X_024:294 8.89473272
296 clkbuf_8_X_024:294 clkbuf_8_X_024:295 8.89473272
297 clkbuf_8_X_024:295 clkbuf_8_X_024:296 8.89473272
298 clkbuf_8_X_024:296 clkbuf_8_X_024:297 8.89473272
299 clkbuf_8_X_024:297 clkbuf_8_X_024:298 8.89473272
300 clkbuf_8_X_024:298 clkbuf_8_X_024:299 8.89473272
301 clkbuf_8_X_024:299 clkbuf_8_X_024:300 8.89473272
302 clkbuf_8_X_024:300 clkbuf_8_X_024:301 8.89473272
303 clkbuf_8_X_024:301 clkbuf_8_X_024:302 8.89473272
304 clkbuf_8_X_024:302 clkbuf_8_X_024:303 8.89473272
305 clkbuf_8_X_024:303 clkbuf_8_X_024:304 8.89473272
306 clkbuf_8_X_024:304 clkbuf_8_X_024:305 8.89473272
307 clkbuf_8_X_024:305 clkbuf_8_X_024:306 8.89473272
308 clkbuf_8_X_024:306 clkbuf_8_X_024:307 8.89473272
309 clkbuf_8_X_024:307 clkbuf_8_X_024:308 8.89473272
310 clkbuf_8_X_024:308 clkbuf_8_X_024:309 8.89473272
311 clkbuf_8_X_024:309 clkbuf_8_X_024:310 8.89473272
312 clkbuf_8_X_024:310 clkbuf_8_X_024:311 8.89473272
313 clkbuf_8_X_024:311 clkbuf_8_X_024:312 8.89473272
314 clkbuf_8_X_024:312 clkbuf_8_X_024:313 8.89473272
315 clkbuf_8_X_024:313 clkbuf_8_X_024:314 8.89473272
316 clkbuf_8_X_024:314 clkbuf_8_X_024:315 8.89473272
317 clkbuf_8_X_024:315 clkbuf_8_X_024:316 8.89473272
318 clkbuf_8_X_024:316 clkbuf_8_X_024:317 8.89473272
319 clkbuf_8_X_024:317 clkbuf_8_X_024:318 8.89473272
320 clkbuf_8_X_024:318 clkbuf_8_X_024:319 8.89473272
321 clkbuf_8_X_024:319 clkbuf_8_X_024:320 8.89473272
322 clkbuf_8_X_024:320 clkbuf_8_X_024:321 8.89473272
323 clkbuf_8_X_024:321 clkbuf_8_X_024:322 8.89473272
324 clkbuf_8_X_024:322 clkbuf_8_X_024:323 8.89473272
325 clkbuf_8_X_024:323 clkbuf_8_X_024:324 8.89473272
326 clkbuf_8_X_024:324 clkbuf_8_X_024:325 8.89473272
327 clkbuf_8_X_024:325 clkbuf_8_X_024:326 8.89473272
328 clkbuf_8_X_024:326 clkbuf_8_X_024:327 8.89473272
329 clkbuf_8_X_024:327 clkbuf_8_X_024:328 8.89473272
330 clkbuf_8_X_024:328 clkbuf_8_X_024:329 8.89473272
331 clkbuf_8_X_024:329 clkbuf_8_X_024:330 8.89473272
332 clkbuf_8_X_024:330 clkbuf_8_X_024:331 8.89473272
333 clkbuf_8_X_024:331 clkbuf_8_X_024:332 8.89473272
334 clkbuf_8_X_024:332 clkbuf_8_X_024:333 8.89473272
335 clkbuf_8_X_024:333 clkbuf_8_X_024:334 8.89473272
336 clkbuf_8_X_024:334 clkbuf_8_X_024:335 8.89473272
337 clkbuf_8_X_024:335 clkbuf_8_X_024:336 8.89473272
338 clkbuf_8_X_024:336 clkbuf_8_X_024:337 8.89473272
339 clkbuf_8_X_024:337 clkbuf_8_X_024:338 8.89473272
340 clkbuf_8_X_024:338 clkbuf_8_X_024:339 8.89473272
341 clkbuf_8_X_024:339 clkbuf_8_X_024:340 8.89473272
342 clkbuf_8_X_024:340 clkbuf_8_X_024:341 8.89473272
343 clkbuf_8_X_024:341 clkbuf_8_X_024:342 8.89473272
344 clkbuf_8_X_024:342 clkbuf_8_X_024:343 8.89473272
345 clkbuf_8_X_024:343 clkbuf_8_X_024:344 8.89473272
346 clkbuf_8_X_024:344 clkbuf_8_X_024:345 8.89473272
347 clkbuf_8_X_024:345 clkbuf_8_X_024:346 8.89473272
348 clkbuf_8_X_024:346 clkbuf_8_X_024:347 8.89473272
349 clkbuf_8_X_024:347 clkbuf_8_X_024:348 8.89473272
350 clkbuf_8_X_024:348 clkbuf_8_X_024:349 8.89473272
351 clkbuf_8_X_024:349 clkbuf_8_X_024:350 8.89473272
352 clkbuf_8_X_024:350 clkbuf_8_X_024:351 8.89473272
353 clkbuf_8_X_024:351 clkbuf_8_X_024:352 8.89473272
354 clkbuf_8_X_024:352 clkbuf_8_X_024:353 8.89473272
355 clkbuf_8_X_024:353 clkbuf_8_X_024:354 8.89473272
356 clkbuf_8_X_024:354 clkbuf_8_X_024:355 8.89473272
357 clkbuf_8_X_024:355 clkbuf_8_X_024:356 8.89473272
358 clkbuf_8_X_024:356 clkbuf_8_X_024:357 8.89473272
359 clkbuf_8_X_024:357 clkbuf_8_X_024:358 8.89473272
360 clkbuf_8_X_024:358 clkbuf_8_X_024:359 8.89473272
361 clkbuf_8_X_024:359 clkbuf_8_X_024:360 8.89473272
362 clkbuf_8_X_024:360 clkbuf_8_X_024:361 8.89473272
363 clkbuf_8_X_024:361 clkbuf_8_X_024:362 8.89473272
364 clkbuf_8_X_024:362 clkbuf_8_X_024:363 8.89473272
365 clkbuf_8_X_024:363 clkbuf_8_X_024:364 8.89473272
366 clkbuf_8_X_024:364 clkbuf_8_X_024:365 8.89473272
367 clkbuf_8_X_024:365 clkbuf_8_X_024:366 8.89473272
368 clkbuf_8_X_024:366 clkbuf_8_X_024:367 8.89473272
369 clkbuf_8_X_024:367 clkbuf_8_X_024:368 8.89473272
370 clkbuf_8_X_024:368 clkbuf_8_X_024:369 8.89473272
371 clkbuf_8_X_024:369 clkbuf_8_X_024:370 8.89473272
372 clkbuf_8_X_024:370 clkbuf_8_X_024:371 8.89473272
373 clkbuf_8_X_024:371 clkbuf_8_X_024:372 8.89473272
374 clkbuf_8_X_024:372 clkbuf_8_X_024:373 8.89473272
375 clkbuf_8_X_024:373 clkbuf_8_X_024:374 8.89473272
376 clkbuf_8_X_024:374 clkbuf_8_X_024:375 8.89473272
377 clkbuf_8_X_024:375 clkbuf_8_X_024:376 8.89473272
378 clkbuf_8_X_024:376 clkbuf_8_X_024:377 8.89473272
379 clkbuf_8_X_024:377 clkbuf_8_X_024:378 8.89473272
380 clkbuf_8_X_024:378 clkbuf_8_X_024:379 8.89473272
381 clkbuf_8_X_024:379 clkbuf_8_X_024:380 8.89473272
382 clkbuf_8_X_024:380 clkbuf_8_X_024:381 8.89473272
383 clkbuf_8_X_024:381 clkbuf_8_X_024:382 8.89473272
384 clkbuf_8_X_024:382 clkbuf_8_X_024:383 8.89473272
385 clkbuf_8_X_024:383 clkbuf_8_X_024:384 8.89473272
386 clkbuf_8_X_024:384 clkbuf_8_X_024:385 8.89473272
387 clkbuf_8_X_024:385 clkbuf_8_X_024:386 8.89473272
388 clkbuf_8_X_024:386 clkbuf_8_X_024:387 8.89473272
389 clkbuf_8_X_024:387 clkbuf_8_X_024:388 8.89473272
390 clkbuf_8_X_024:388 clkbuf_8_X_024:389 8.89473272
391 clkbuf_8_X_024:389 clkbuf_8_X_024:390 8.89473272
392 clkbuf_8_X_024:390 clkbuf_8_X_024:391 8.89473272
393 clkbuf_8_X_024:391 clkbuf_8_X_024:392 8.89473272
394 clkbuf_8_X_024:392 clkbuf_8_X_024:393 8.89473272
395 clkbuf_8_X_024:393 clkbuf_8_X_024:394 8.89473272
396 clkbuf_8_X_024:394 clkbuf_8_X_024:395 8.89473272
397 clkbuf_8_X_024:395 clkbuf_8_X_024:396 8.89473272
398 clkbuf_8_X_024:396 clkbuf_8_X_024:397 8.89473272
399 clkbuf_8_X_024:397 clkbuf_8_X_024:398 8.89473272
400 clkbuf_8_X_024:398 clkbuf_8_X_024:399 8.89473272
401 clkbuf_8_X_024:399 clkbuf_8_X_024:400 8.89473272
402 clkbuf_8_X_024:400 clkbuf_8_X_024:401 8.89473272
403 clkbuf_8_X_024:401 clkbuf_8_X_024:402 8.89473272
404 clkbuf_8_X_024:402 clkbuf_8_X_024:403 8.89473272
405 clkbuf_8_X_024:403 clkbuf_8_X_024:404 8.89473272
406 clkbuf_8_X_024:404 clkbuf_8_X_024:405 8.89473272
407 clkbuf_8_X_024:405 clkbuf_8_X_024:406 8.89473272
408 clkbuf_8_X_024:406 clkbuf_8_X_024:407 8.89473272
409 clkbuf_8_X_024:407 clkbuf_8_X_024:408 8.89473272
410 clkbuf_8_X_024:408 clkbuf_8_X_024:409 8.89473272
411 clkbuf_8_X_024:409 clkbuf_8_X_024:410 8.89473272
412 clkbuf_8_X_024:410 clkbuf_8_X_024:411 8.89473272
413 clkbuf_8_X_024:411 clkbuf_8_X_024:412 8.89473272
414 clkbuf_8_X_024:412 clkbuf_8_X_024:413 8.89473272
415 clkbuf_8_X_024:413 clkbuf_8_X_024:414 8.89473272
416 clkbuf_8_X_024:414 clkbuf_8_X_024:415 8.89473272
417 clkbuf_8_X_024:415 clkbuf_8_X_024:416 8.89473272
418 clkbuf_8_X_024:416 clkbuf_8_X_024:417 8.89473272
419 clkbuf_8_X_024:417 clkbuf_8_X_024:418 8.89473272
420 clkbuf_8_X_024:418 clkbuf_8_X_024:419 8.89473272
421 clkbuf_8_X_024:419 clkbuf_8_X_024:420 8.89473272
422 clkbuf_8_X_024:420 clkbuf_8_X_024:421 8.89473272
423 clkbuf_8_X_024:421 clkbuf_8_X_024:422 8.89473272
424 clkbuf_8_X_024:422 clkbuf_8_X_024:423 8.89473272
425 clkbuf_8_X_024:423 clkbuf_8_X_024:424 8.89473272
426 clkbuf_8_X_024:424 clkbuf_8_X_024:425 8.89473272
427 clkbuf_8_X_024:425 clkbuf_8_X_024:426 8.89473272
428 clkbuf_8_X_024:426 clkbuf_8_X_024:427 8.89473272
429 clkbuf_8_X_024:427 clkbuf_8_X_024:428 8.89473272
430 clkbuf_8_X_024:428 clkbuf_8_X_024:429 8.89473272
431 clkbuf_8_X_024:429 clkbuf_8_X_024:430 8.89473272
432 clkbuf_8_X_024:430 clkbuf_8_X_024:431 8.89473272
433 clkbuf_8_X_024:431 clkbuf_8_X_024:432 8.89473272
434 clkbuf_8_X_024:432 clkbuf_8_X_024:433 8.89473272
435 clkbuf_8_X_024:433 clkbuf_8_X_024:434 8.89473272
436 clkbuf_8_X_024:434 clkbuf_8_X_024:435 8.89473272
437 clkbuf_8_X_024:435 clkbuf_8_X_024:436 8.89473272
438 clkbuf_8_X_024:436 clkbuf_8_X_024:437 8.89473272
439 clkbuf_8_X_024:437 clkbuf_8_X_024:438 8.89473272
440 clkbuf_8_X_024:438 clkbuf_8_X_024:439 8.89473272
441 clkbuf_8_X_024:439 clkbuf_8_X_024:440 8.89473272
442 clkbuf_8_X_024:440 clkbuf_8_X_024:441 8.89473272
443 clkbuf_8_X_024:441 clkbuf_8_X_024:442 8.89473272
444 clkbuf_8_X_024:442 clkbuf_8_X_024:443 8.89473272
445 clkbuf_8_X_024:443 clkbuf_8_X_024:444 8.89473272
446 clkbuf_8_X_024:444 clkbuf_8_X_024:445 8.89473272
447 clkbuf_8_X_024:445 clkbuf_8_X_024:446 8.89473272
448 clkbuf_8_X_024:446 clkbuf_8_X_024:447 8.89473272
449 clkbuf_8_X_024:447 clkbuf_8_X_024:448 8.89473272
450 clkbuf_8_X_024:448 clkbuf_8_X_024:449 8.89473272
451 clkbuf_8_X_024:449 clkbuf_8_X_024:450 8.89473272
452 clkbuf_8_X_024:450 clkbuf_8_X_024:451 8.89473272
453 clkbuf_8_X_024:451 clkbuf_8_X_024:452 8.89473272
454 clkbuf_8_X_024:452 clkbuf_8_X_024:453 8.89473272
455 clkbuf_8_X_024:453 clkbuf_8_X_024:454 8.89473272
456 clkbuf_8_X_024:454 clkbuf_8_X_024:455 8.89473272
457 clkbuf_8_X_024:455 clkbuf_8_X_024:456 8.89473272
458 clkbuf_8_X_024:456 clkbuf_8_X_024:457 8.89473272
459 clkbuf_8_X_024:457 clkbuf_8_X_024:458 8.89473272
460 clkbuf_8_X_024:458 clkbuf_8_X_024:459 8.89473272
461 clkbuf_8_X_024:459 clkbuf_8_X_024:460 8.89473272
462 clkbuf_8_X_024:460 clkbuf_8_X_024:461 8.89473272
463 clkbuf_8_X_024:461 clkbuf_8_X_024:462 8.89473272
464 clkbuf_8_X_024:462 clkbuf_8_X_024:463 8.89473272
465 clkbuf_8_X_024:463 clkbuf_8_X_024:464 8.89473272
466 clkbuf_8_X_024:464 clkbuf_8_X_024:465 8.89473272
467 clkbuf_8_X_024:465 clkbuf_8_X_024:466 8.89473272
468 clkbuf_8_X_024:466 clkbuf_8_X_024:467 8.89473272
469 clkbuf_8_X_024:467 clkbuf_8_X_024:468 8.89473272
470 clkbuf_8_X_024:468 clkbuf_8_X_024:469 8.89473272
471 clkbuf_8_X_024:469 clkbuf_8_X_024:470 8.89473272
472 clkbuf_8_X_024:470 clkbuf_8_X_024:471 8.89473272
473 clkbuf_8_X_024:471 clkbuf_8_X_024:472 8.89473272
474 clkbuf_8_X_024:472 clkbuf_8_X_024:473 8.89473272
475 clkbuf_8_X_024:473 clkbuf_8_X_024:474 8.89473272
476 clkbuf_8_X_024:474 clkbuf_8_X_024:475 8.89473272
477 clkbuf_8_X_024:475 clkbuf_8_X_024:476 8.89473272
478 clkbuf_8_X_024:476 clkbuf_8_X_024:477 8.89473272
479 clkbuf_8_X_024:477 clkbuf_8_X_024:478 8.89473272
480 clkbuf_8_X_024:478 clkbuf_8_X_024:479 8.89473272
481 clkbuf_8_X_024:479 clkbuf_8_X_024:480 8.89473272
482 clkbuf_8_X_024:480 clkbuf_8_X_024:481 8.89473272
483 clkbuf_8_X_024:481 clkbuf_8_X_024:482 8.89473272
484 clkbuf_8_X_024:482 clkbuf_8_X_024:483 8.89473272
485 clkbuf_8_X_024:483 clkbuf_8_X_024:484 8.89473272
486 clkbuf_8_X_024:484 clkbuf_8_X_024:485 8.89473272
487 clkbuf_8_X_024:485 clkbuf_8_X_024:486 8.89473272
488 clkbuf_8_X_024:486 clkbuf_8_X_024:487 8.89473272
489 clkbuf_8_X_024:487 clkbuf_8_X_024:488 8.89473272
490 clkbuf_8_X_024:488 clkbuf_8_X_024:489 8.89473272
491 clkbuf_8_X_024:489 clkbuf_8_X_024:490 8.89473272
492 clkbuf_8_X_024:490 clkbuf_8_X_024:491 8.89473272
493 clkbuf_8_X_024:491 clkbuf_8_X_024:492 8.89473272
494 clkbuf_8_X_024:492 clkbuf_8_X_024:493 8.89473272
495 clkbuf_8_X_024:493 clkbuf_8_X_024:494 8.89473272
496 clkbuf_8_X_024:494 clkbuf_8_X_024:495 8.89473272
497 clkbuf_8_X_024:495 clkbuf_8_X_024:496 8.89473272
498 clkbuf_8_X_024:496 clkbuf_8_X_024:497 8.89473272
499 clkbuf_8_X_024:497 clkbuf_8_X_024:498 8.89473272
500 clkbuf_8_X_024:498 clkbuf_8_X_024:499 8.89473272
501 clkbuf_8_X_024:499 clkbuf_8_X_024:500 8.89473272
502 clkbuf_8_X_024:500 clkbuf_8_X_024:501 8.89473272
503 clkbuf_8_X_024:501 clkbuf_8_X_024:502 8.89473272
504 clkbuf_8_X_024:502 clkbuf_8_X_024:503 8.89473272
505 clkbuf_8_X_024:503 clkbuf_8_X_024:504 8.89473272
506 clkbuf_8_X_024:504 clkbuf_8_X_024:505 8.89473272
507 clkbuf_8_X_024:505 clkbuf_8_X_024:506 8.89473272
508 clkbuf_8_X_024:506 clkbuf_8_X_024:507 8.89473272
509 clkbuf_8_X_024:507 clkbuf_8_X_024:508 8.89473272
510 clkbuf_8_X_024:508 clkbuf_8_X_024:509 8.89473272
511 clkbuf_8_X_024:509 clkbuf_8_X_024:510 8.89473272
512 clkbuf_8_X_024:510 clkbuf_8_X_024:511 8.89473272
513 clkbuf_8_X_024:511 clkbuf_8_X_024:512 8.89473272
514 clkbuf_8_X_024:512 clkbuf_8_X_024:513 8.89473272
515 clkbuf_8_X_024:513 clkbuf_8_X_024:514 8.89473272
516 clkbuf_8_X_024:514 clkbuf_8_X_024:515 8.89473272
517 clkbuf_8_X_024:515 clkbuf_8_X_024:516 8.89473272
518 clkbuf_8_X_024:516 clkbuf_8_X_024:517 8.89473272
519 clkbuf_8_X_024:517 clkbuf_8_X_024:518 8.89473272
520 clkbuf_8_X_024:518 clkbuf_8_X_024:519 8.89473272
521 clkbuf_8_X_024:519 clkbuf_8_X_024:520 8.89473272
522 clkbuf_8_X_024:520 clkbuf_8_X_024:521 8.89473272
523 clkbuf_8_X_024:521 u2:C 0
*END
