magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 261 2798 582
<< pwell >>
rect 0 0 2760 261
<< nmos >>
rect 123 47 153 147
rect 215 47 245 147
rect 307 47 337 147
rect 399 47 429 147
rect 491 47 521 147
rect 583 47 613 147
rect 675 47 705 147
rect 767 47 797 147
rect 859 47 889 147
rect 951 47 981 147
rect 1043 47 1073 147
rect 1135 47 1165 147
rect 1227 47 1257 147
rect 1319 47 1349 147
rect 1411 47 1441 147
rect 1503 47 1533 147
rect 1595 47 1625 147
rect 1687 47 1717 147
rect 1779 47 1809 147
rect 1871 47 1901 147
rect 2147 47 2177 177
rect 2607 47 2637 177
<< pmos >>
rect 2147 297 2177 497
rect 2242 413 2272 497
rect 2512 413 2542 497
rect 2607 297 2637 497
<< ndiff >>
rect 2091 165 2147 177
rect 67 114 123 147
rect 67 80 75 114
rect 109 80 123 114
rect 67 47 123 80
rect 153 114 215 147
rect 153 80 167 114
rect 201 80 215 114
rect 153 47 215 80
rect 245 114 307 147
rect 245 80 259 114
rect 293 80 307 114
rect 245 47 307 80
rect 337 114 399 147
rect 337 80 351 114
rect 385 80 399 114
rect 337 47 399 80
rect 429 114 491 147
rect 429 80 443 114
rect 477 80 491 114
rect 429 47 491 80
rect 521 114 583 147
rect 521 80 535 114
rect 569 80 583 114
rect 521 47 583 80
rect 613 114 675 147
rect 613 80 627 114
rect 661 80 675 114
rect 613 47 675 80
rect 705 114 767 147
rect 705 80 719 114
rect 753 80 767 114
rect 705 47 767 80
rect 797 114 859 147
rect 797 80 811 114
rect 845 80 859 114
rect 797 47 859 80
rect 889 114 951 147
rect 889 80 903 114
rect 937 80 951 114
rect 889 47 951 80
rect 981 114 1043 147
rect 981 80 995 114
rect 1029 80 1043 114
rect 981 47 1043 80
rect 1073 114 1135 147
rect 1073 80 1087 114
rect 1121 80 1135 114
rect 1073 47 1135 80
rect 1165 114 1227 147
rect 1165 80 1179 114
rect 1213 80 1227 114
rect 1165 47 1227 80
rect 1257 114 1319 147
rect 1257 80 1271 114
rect 1305 80 1319 114
rect 1257 47 1319 80
rect 1349 114 1411 147
rect 1349 80 1363 114
rect 1397 80 1411 114
rect 1349 47 1411 80
rect 1441 114 1503 147
rect 1441 80 1455 114
rect 1489 80 1503 114
rect 1441 47 1503 80
rect 1533 114 1595 147
rect 1533 80 1547 114
rect 1581 80 1595 114
rect 1533 47 1595 80
rect 1625 114 1687 147
rect 1625 80 1639 114
rect 1673 80 1687 114
rect 1625 47 1687 80
rect 1717 114 1779 147
rect 1717 80 1731 114
rect 1765 80 1779 114
rect 1717 47 1779 80
rect 1809 114 1871 147
rect 1809 80 1823 114
rect 1857 80 1871 114
rect 1809 47 1871 80
rect 1901 114 1957 147
rect 1901 80 1915 114
rect 1949 80 1957 114
rect 1901 47 1957 80
rect 2091 131 2099 165
rect 2133 131 2147 165
rect 2091 47 2147 131
rect 2177 163 2233 177
rect 2177 129 2191 163
rect 2225 129 2233 163
rect 2177 95 2233 129
rect 2177 61 2191 95
rect 2225 61 2233 95
rect 2177 47 2233 61
rect 2551 163 2607 177
rect 2551 129 2559 163
rect 2593 129 2607 163
rect 2551 95 2607 129
rect 2551 61 2559 95
rect 2593 61 2607 95
rect 2551 47 2607 61
rect 2637 165 2693 177
rect 2637 131 2651 165
rect 2685 131 2693 165
rect 2637 47 2693 131
<< pdiff >>
rect 2091 411 2147 497
rect 2091 377 2099 411
rect 2133 377 2147 411
rect 2091 343 2147 377
rect 2091 309 2099 343
rect 2133 309 2147 343
rect 2091 297 2147 309
rect 2177 472 2242 497
rect 2177 438 2191 472
rect 2225 438 2242 472
rect 2177 413 2242 438
rect 2272 472 2325 497
rect 2272 438 2283 472
rect 2317 438 2325 472
rect 2272 413 2325 438
rect 2459 472 2512 497
rect 2459 438 2467 472
rect 2501 438 2512 472
rect 2459 413 2512 438
rect 2542 472 2607 497
rect 2542 438 2559 472
rect 2593 438 2607 472
rect 2542 413 2607 438
rect 2177 297 2227 413
rect 2557 297 2607 413
rect 2637 411 2693 497
rect 2637 377 2651 411
rect 2685 377 2693 411
rect 2637 343 2693 377
rect 2637 309 2651 343
rect 2685 309 2693 343
rect 2637 297 2693 309
<< ndiffc >>
rect 75 80 109 114
rect 167 80 201 114
rect 259 80 293 114
rect 351 80 385 114
rect 443 80 477 114
rect 535 80 569 114
rect 627 80 661 114
rect 719 80 753 114
rect 811 80 845 114
rect 903 80 937 114
rect 995 80 1029 114
rect 1087 80 1121 114
rect 1179 80 1213 114
rect 1271 80 1305 114
rect 1363 80 1397 114
rect 1455 80 1489 114
rect 1547 80 1581 114
rect 1639 80 1673 114
rect 1731 80 1765 114
rect 1823 80 1857 114
rect 1915 80 1949 114
rect 2099 131 2133 165
rect 2191 129 2225 163
rect 2191 61 2225 95
rect 2559 129 2593 163
rect 2559 61 2593 95
rect 2651 131 2685 165
<< pdiffc >>
rect 2099 377 2133 411
rect 2099 309 2133 343
rect 2191 438 2225 472
rect 2283 438 2317 472
rect 2467 438 2501 472
rect 2559 438 2593 472
rect 2651 377 2685 411
rect 2651 309 2685 343
<< poly >>
rect 2147 497 2177 523
rect 2242 497 2272 523
rect 2512 497 2542 523
rect 2607 497 2637 523
rect 111 391 165 407
rect 111 357 121 391
rect 155 357 165 391
rect 111 341 165 357
rect 387 391 441 407
rect 387 357 397 391
rect 431 357 441 391
rect 387 341 441 357
rect 571 391 625 407
rect 571 357 581 391
rect 615 389 625 391
rect 847 391 901 407
rect 615 359 705 389
rect 615 357 625 359
rect 571 341 625 357
rect 123 147 153 341
rect 203 255 257 271
rect 203 221 213 255
rect 247 253 257 255
rect 247 223 337 253
rect 247 221 257 223
rect 203 205 257 221
rect 215 147 245 205
rect 307 147 337 223
rect 399 147 429 341
rect 479 255 533 271
rect 479 221 489 255
rect 523 221 533 255
rect 479 205 533 221
rect 491 147 521 205
rect 583 147 613 341
rect 675 147 705 359
rect 847 357 857 391
rect 891 389 901 391
rect 1031 391 1085 407
rect 891 359 981 389
rect 891 357 901 359
rect 847 341 901 357
rect 755 255 809 271
rect 755 221 765 255
rect 799 221 809 255
rect 755 205 809 221
rect 767 147 797 205
rect 859 147 889 341
rect 951 147 981 359
rect 1031 357 1041 391
rect 1075 357 1085 391
rect 1031 341 1085 357
rect 1399 391 1453 407
rect 1399 357 1409 391
rect 1443 389 1453 391
rect 1583 391 1637 407
rect 1443 359 1533 389
rect 1443 357 1453 359
rect 1399 341 1453 357
rect 1043 147 1073 341
rect 1123 255 1177 271
rect 1123 221 1133 255
rect 1167 253 1177 255
rect 1307 255 1361 271
rect 1167 223 1257 253
rect 1167 221 1177 223
rect 1123 205 1177 221
rect 1135 147 1165 205
rect 1227 147 1257 223
rect 1307 221 1317 255
rect 1351 221 1361 255
rect 1307 205 1361 221
rect 1319 147 1349 205
rect 1411 147 1441 341
rect 1503 147 1533 359
rect 1583 357 1593 391
rect 1627 389 1637 391
rect 1859 391 1913 407
rect 1627 359 1717 389
rect 1627 357 1637 359
rect 1583 341 1637 357
rect 1595 147 1625 341
rect 1687 147 1717 359
rect 1859 357 1869 391
rect 1903 357 1913 391
rect 1859 341 1913 357
rect 1767 255 1821 271
rect 1767 221 1777 255
rect 1811 221 1821 255
rect 1767 205 1821 221
rect 1779 147 1809 205
rect 1871 147 1901 341
rect 2147 266 2177 297
rect 2242 266 2272 413
rect 2512 266 2542 413
rect 2607 266 2637 297
rect 2147 250 2284 266
rect 2147 216 2240 250
rect 2274 216 2284 250
rect 2147 200 2284 216
rect 2500 250 2637 266
rect 2500 216 2510 250
rect 2544 216 2637 250
rect 2500 200 2637 216
rect 2147 177 2177 200
rect 2607 177 2637 200
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 491 21 521 47
rect 583 21 613 47
rect 675 21 705 47
rect 767 21 797 47
rect 859 21 889 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1135 21 1165 47
rect 1227 21 1257 47
rect 1319 21 1349 47
rect 1411 21 1441 47
rect 1503 21 1533 47
rect 1595 21 1625 47
rect 1687 21 1717 47
rect 1779 21 1809 47
rect 1871 21 1901 47
rect 2147 21 2177 47
rect 2607 21 2637 47
<< polycont >>
rect 121 357 155 391
rect 397 357 431 391
rect 581 357 615 391
rect 213 221 247 255
rect 489 221 523 255
rect 857 357 891 391
rect 765 221 799 255
rect 1041 357 1075 391
rect 1409 357 1443 391
rect 1133 221 1167 255
rect 1317 221 1351 255
rect 1593 357 1627 391
rect 1869 357 1903 391
rect 1777 221 1811 255
rect 2240 216 2274 250
rect 2510 216 2544 250
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2760 561
rect 2191 472 2225 527
rect 1041 425 1903 459
rect 1041 391 1075 425
rect 1869 391 1903 425
rect 2099 411 2133 427
rect 2191 422 2225 438
rect 2283 472 2317 488
rect 105 357 121 391
rect 155 357 397 391
rect 431 357 447 391
rect 565 357 581 391
rect 615 357 631 391
rect 841 357 857 391
rect 891 357 907 391
rect 1025 357 1041 391
rect 1075 357 1091 391
rect 1133 255 1167 391
rect 1317 255 1351 391
rect 1393 357 1409 391
rect 1443 357 1459 391
rect 1577 357 1593 391
rect 1627 357 1643 391
rect 1853 357 1869 391
rect 1903 357 1919 391
rect 2099 343 2133 377
rect 2099 255 2133 309
rect 2283 323 2317 438
rect 2467 472 2501 488
rect 2467 422 2501 425
rect 2559 472 2593 527
rect 2559 422 2593 438
rect 2651 411 2685 427
rect 2651 343 2685 377
rect 2283 289 2510 323
rect 197 221 213 255
rect 247 221 263 255
rect 473 221 489 255
rect 523 221 765 255
rect 799 221 815 255
rect 1117 221 1133 255
rect 1167 221 1183 255
rect 1301 221 1317 255
rect 1351 221 1777 255
rect 1811 221 1827 255
rect 2053 221 2133 255
rect 2510 250 2544 289
rect 2651 255 2685 309
rect 259 181 293 187
rect 75 114 109 130
rect 75 17 109 80
rect 167 116 201 130
rect 167 64 201 80
rect 259 114 293 147
rect 627 181 661 187
rect 259 64 293 80
rect 351 116 385 130
rect 351 64 385 80
rect 443 114 477 130
rect 443 17 477 80
rect 535 116 569 130
rect 535 64 569 80
rect 627 114 661 147
rect 903 181 937 187
rect 627 64 661 80
rect 719 116 753 130
rect 719 64 753 80
rect 811 114 845 130
rect 811 17 845 80
rect 903 114 937 147
rect 1179 181 1213 187
rect 903 64 937 80
rect 995 114 1029 130
rect 995 17 1029 80
rect 1087 116 1121 130
rect 1087 64 1121 80
rect 1179 114 1213 147
rect 1363 181 1397 187
rect 1179 64 1213 80
rect 1271 116 1305 130
rect 1271 64 1305 80
rect 1363 114 1397 147
rect 1547 181 1581 187
rect 1363 64 1397 80
rect 1455 116 1489 130
rect 1455 64 1489 80
rect 1547 114 1581 147
rect 1731 181 1765 187
rect 1547 64 1581 80
rect 1639 116 1673 130
rect 1639 64 1673 80
rect 1731 114 1765 147
rect 1731 64 1765 80
rect 1823 181 1857 187
rect 1823 114 1857 147
rect 2099 165 2133 221
rect 2225 216 2240 250
rect 2274 216 2290 250
rect 2494 216 2510 250
rect 2544 216 2560 250
rect 2651 221 2731 255
rect 1823 64 1857 80
rect 1915 114 1949 130
rect 2099 115 2133 131
rect 2191 163 2225 179
rect 1915 17 1949 80
rect 2191 95 2225 129
rect 2191 17 2225 61
rect 2559 163 2593 179
rect 2559 95 2593 129
rect 2651 165 2685 221
rect 2651 115 2685 131
rect 2559 17 2593 61
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2760 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2467 438 2501 459
rect 2467 425 2501 438
rect 2510 289 2544 323
rect 259 147 293 181
rect 167 114 201 116
rect 167 82 201 114
rect 627 147 661 181
rect 351 114 385 116
rect 351 82 385 114
rect 535 114 569 116
rect 535 82 569 114
rect 903 147 937 181
rect 719 114 753 116
rect 719 82 753 114
rect 1179 147 1213 181
rect 1087 114 1121 116
rect 1087 82 1121 114
rect 1363 147 1397 181
rect 1271 114 1305 116
rect 1271 82 1305 114
rect 1547 147 1581 181
rect 1455 114 1489 116
rect 1455 82 1489 114
rect 1731 147 1765 181
rect 1639 114 1673 116
rect 1639 82 1673 114
rect 1823 147 1857 181
rect 2191 216 2225 250
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
<< metal1 >>
rect 0 561 2760 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2760 561
rect 0 496 2760 527
rect 2455 459 2513 465
rect 2455 456 2467 459
rect 952 428 2467 456
rect 952 187 980 428
rect 247 181 305 187
rect 247 147 259 181
rect 293 178 305 181
rect 615 181 673 187
rect 615 178 627 181
rect 293 150 627 178
rect 293 147 305 150
rect 247 141 305 147
rect 615 147 627 150
rect 661 178 673 181
rect 891 181 980 187
rect 891 178 903 181
rect 661 150 903 178
rect 661 147 673 150
rect 615 141 673 147
rect 891 147 903 150
rect 937 150 980 181
rect 1044 292 1854 320
rect 937 147 966 150
rect 891 141 966 147
rect 1044 122 1072 292
rect 1826 187 1854 292
rect 2194 256 2222 428
rect 2455 425 2467 428
rect 2501 425 2513 459
rect 2455 419 2513 425
rect 2498 323 2556 329
rect 2498 289 2510 323
rect 2544 289 2556 323
rect 2498 283 2556 289
rect 2179 250 2237 256
rect 2179 216 2191 250
rect 2225 216 2237 250
rect 2179 210 2237 216
rect 1167 181 1225 187
rect 1167 147 1179 181
rect 1213 178 1225 181
rect 1351 181 1409 187
rect 1351 178 1363 181
rect 1213 150 1363 178
rect 1213 147 1225 150
rect 1167 141 1225 147
rect 1351 147 1363 150
rect 1397 178 1409 181
rect 1535 181 1593 187
rect 1535 178 1547 181
rect 1397 150 1547 178
rect 1397 147 1409 150
rect 1351 141 1409 147
rect 1535 147 1547 150
rect 1581 178 1593 181
rect 1719 181 1777 187
rect 1719 178 1731 181
rect 1581 150 1731 178
rect 1581 147 1593 150
rect 1535 141 1593 147
rect 1719 147 1731 150
rect 1765 147 1777 181
rect 1719 141 1777 147
rect 1811 181 1869 187
rect 1811 147 1823 181
rect 1857 147 1869 181
rect 1811 141 1869 147
rect 155 116 213 122
rect 155 82 167 116
rect 201 113 213 116
rect 339 116 397 122
rect 339 113 351 116
rect 201 85 351 113
rect 201 82 213 85
rect 155 76 213 82
rect 339 82 351 85
rect 385 82 397 116
rect 339 76 397 82
rect 523 116 581 122
rect 523 82 535 116
rect 569 113 581 116
rect 707 116 765 122
rect 707 113 719 116
rect 569 85 719 113
rect 569 82 581 85
rect 523 76 581 82
rect 707 82 719 85
rect 753 82 765 116
rect 1044 116 1133 122
rect 1044 85 1087 116
rect 707 76 765 82
rect 1058 82 1087 85
rect 1121 113 1133 116
rect 1259 116 1317 122
rect 1259 113 1271 116
rect 1121 85 1271 113
rect 1121 82 1133 85
rect 1058 76 1133 82
rect 1259 82 1271 85
rect 1305 82 1317 116
rect 1259 76 1317 82
rect 1443 116 1501 122
rect 1443 82 1455 116
rect 1489 113 1501 116
rect 1627 116 1685 122
rect 1627 113 1639 116
rect 1489 85 1639 113
rect 1489 82 1501 85
rect 1443 76 1501 82
rect 1627 82 1639 85
rect 1673 113 1685 116
rect 2513 113 2541 283
rect 1673 85 2541 113
rect 1673 82 1685 85
rect 1627 76 1685 82
rect 0 17 2760 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2760 17
rect 0 -48 2760 -17
<< labels >>
rlabel locali 2053 221 2087 255 0 X
port 15 nsew signal output
rlabel locali 2697 221 2731 255 0 X_N
port 16 nsew signal output
rlabel locali 121 357 155 391 0 A2
port 3 nsew signal input
rlabel locali 213 221 247 255 0 A1
port 1 nsew signal input
rlabel locali 489 221 523 255 0 B2
port 7 nsew signal input
rlabel locali 581 357 615 391 0 B1
port 5 nsew signal input
rlabel locali 857 357 891 391 0 C1
port 9 nsew signal input
rlabel locali 1041 357 1075 391 0 C1_N
port 10 nsew signal input
rlabel locali 1133 357 1167 391 0 B1_N
port 6 nsew signal input
rlabel locali 1317 357 1351 391 0 B2_N
port 8 nsew signal input
rlabel locali 1409 357 1443 391 0 A1_N
port 2 nsew signal input
rlabel locali 1593 357 1627 391 0 A2_N
port 4 nsew signal input
rlabel metal1 0 -48 2760 48 0 VGND
port 11 nsew ground bidirectional abutment
rlabel metal1 0 496 2760 592 0 VPWR
port 14 nsew power bidirectional abutment
rlabel pwell 29 0 63 34 0 VNB
port 12 nsew ground bidirectional
rlabel nwell 29 510 63 544 0 VPB
port 13 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2760 544
string generated_by src/hd/trz_dcvs_ao221_1.tcl
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
