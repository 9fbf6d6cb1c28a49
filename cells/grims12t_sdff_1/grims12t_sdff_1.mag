magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1308 3008 2124
<< nwell >>
rect 0 392 1748 854
<< pwell >>
rect 0 0 1748 392
<< scnmos >>
rect 846 246 876 318
rect 932 246 962 318
rect 1154 246 1184 318
rect 1240 246 1270 318
rect 1338 246 1368 318
rect 80 58 110 142
rect 166 58 196 142
rect 252 58 282 142
rect 338 58 368 142
rect 436 58 466 142
rect 632 58 662 142
rect 742 58 772 142
rect 932 58 962 130
rect 1492 58 1522 142
rect 1602 58 1632 188
<< scpmos >>
rect 1016 665 1100 695
rect 846 428 876 512
rect 932 428 962 512
rect 1154 428 1184 512
rect 1240 428 1270 512
<< scpmoshvt >>
rect 436 684 466 768
rect 80 440 110 568
rect 166 440 196 568
rect 252 440 282 568
rect 338 440 368 568
rect 1338 684 1368 768
rect 632 428 662 512
rect 742 428 772 512
rect 1602 568 1632 768
rect 1492 428 1522 512
<< ndiff >>
rect 793 299 846 318
rect 793 265 801 299
rect 835 265 846 299
rect 793 246 846 265
rect 876 299 932 318
rect 876 265 887 299
rect 921 265 932 299
rect 876 246 932 265
rect 962 299 1015 318
rect 962 265 973 299
rect 1007 265 1015 299
rect 962 246 1015 265
rect 1101 299 1154 318
rect 1101 265 1109 299
rect 1143 265 1154 299
rect 1101 246 1154 265
rect 1184 299 1240 318
rect 1184 265 1195 299
rect 1229 265 1240 299
rect 1184 246 1240 265
rect 1270 246 1338 318
rect 1368 289 1425 318
rect 1368 255 1379 289
rect 1413 255 1425 289
rect 1368 246 1425 255
rect 27 117 80 142
rect 27 83 35 117
rect 69 83 80 117
rect 27 58 80 83
rect 110 58 166 142
rect 196 117 252 142
rect 196 83 207 117
rect 241 83 252 117
rect 196 58 252 83
rect 282 58 338 142
rect 368 117 436 142
rect 368 83 379 117
rect 413 83 436 117
rect 368 58 436 83
rect 466 117 521 142
rect 466 83 479 117
rect 513 83 521 117
rect 466 58 521 83
rect 579 117 632 142
rect 579 83 587 117
rect 621 83 632 117
rect 579 58 632 83
rect 662 117 742 142
rect 662 83 697 117
rect 731 83 742 117
rect 662 58 742 83
rect 772 117 825 142
rect 1552 142 1602 188
rect 772 83 783 117
rect 817 83 825 117
rect 772 58 825 83
rect 879 117 932 130
rect 879 83 887 117
rect 921 83 932 117
rect 879 58 932 83
rect 962 117 1015 130
rect 962 83 973 117
rect 1007 83 1015 117
rect 962 58 1015 83
rect 1439 117 1492 142
rect 1439 83 1447 117
rect 1481 83 1492 117
rect 1439 58 1492 83
rect 1522 117 1602 142
rect 1522 83 1533 117
rect 1567 83 1602 117
rect 1522 58 1602 83
rect 1632 137 1685 188
rect 1632 103 1643 137
rect 1677 103 1685 137
rect 1632 58 1685 103
<< pdiff >>
rect 371 734 436 768
rect 371 700 379 734
rect 413 700 436 734
rect 371 684 436 700
rect 466 734 521 768
rect 466 700 479 734
rect 513 700 521 734
rect 466 684 521 700
rect 1016 740 1100 752
rect 1016 706 1041 740
rect 1075 706 1100 740
rect 1016 695 1100 706
rect 1285 734 1338 768
rect 1285 700 1293 734
rect 1327 700 1338 734
rect 27 521 80 568
rect 27 487 35 521
rect 69 487 80 521
rect 27 440 80 487
rect 110 521 166 568
rect 110 487 121 521
rect 155 487 166 521
rect 110 440 166 487
rect 196 521 252 568
rect 196 487 207 521
rect 241 487 252 521
rect 196 440 252 487
rect 282 521 338 568
rect 282 487 293 521
rect 327 487 338 521
rect 282 440 338 487
rect 368 521 421 568
rect 368 487 379 521
rect 413 487 421 521
rect 368 440 421 487
rect 1285 684 1338 700
rect 1368 734 1421 768
rect 1368 700 1379 734
rect 1413 700 1421 734
rect 1368 684 1421 700
rect 1525 717 1602 768
rect 1016 654 1100 665
rect 1016 620 1041 654
rect 1075 620 1100 654
rect 1016 608 1100 620
rect 579 487 632 512
rect 579 453 587 487
rect 621 453 632 487
rect 579 428 632 453
rect 662 487 742 512
rect 662 453 697 487
rect 731 453 742 487
rect 662 428 742 453
rect 772 487 846 512
rect 772 453 793 487
rect 827 453 846 487
rect 772 428 846 453
rect 876 487 932 512
rect 876 453 887 487
rect 921 453 932 487
rect 876 428 932 453
rect 962 487 1015 512
rect 962 453 973 487
rect 1007 453 1015 487
rect 962 428 1015 453
rect 1101 487 1154 512
rect 1101 453 1109 487
rect 1143 453 1154 487
rect 1101 428 1154 453
rect 1184 487 1240 512
rect 1184 453 1195 487
rect 1229 453 1240 487
rect 1184 428 1240 453
rect 1270 487 1323 512
rect 1270 453 1281 487
rect 1315 453 1323 487
rect 1270 428 1323 453
rect 1525 683 1533 717
rect 1567 683 1602 717
rect 1525 629 1602 683
rect 1525 595 1533 629
rect 1567 595 1602 629
rect 1525 568 1602 595
rect 1632 717 1685 768
rect 1632 683 1643 717
rect 1677 683 1685 717
rect 1632 629 1685 683
rect 1632 595 1643 629
rect 1677 595 1685 629
rect 1632 568 1685 595
rect 1439 487 1492 512
rect 1439 453 1447 487
rect 1481 453 1492 487
rect 1439 428 1492 453
rect 1522 487 1575 512
rect 1522 453 1533 487
rect 1567 453 1575 487
rect 1522 428 1575 453
<< ndiffc >>
rect 801 265 835 299
rect 887 265 921 299
rect 973 265 1007 299
rect 1109 265 1143 299
rect 1195 265 1229 299
rect 1379 255 1413 289
rect 35 83 69 117
rect 207 83 241 117
rect 379 83 413 117
rect 479 83 513 117
rect 587 83 621 117
rect 697 83 731 117
rect 783 83 817 117
rect 887 83 921 117
rect 973 83 1007 117
rect 1447 83 1481 117
rect 1533 83 1567 117
rect 1643 103 1677 137
<< pdiffc >>
rect 379 700 413 734
rect 479 700 513 734
rect 1041 706 1075 740
rect 1293 700 1327 734
rect 35 487 69 521
rect 121 487 155 521
rect 207 487 241 521
rect 293 487 327 521
rect 379 487 413 521
rect 1379 700 1413 734
rect 1041 620 1075 654
rect 587 453 621 487
rect 697 453 731 487
rect 793 453 827 487
rect 887 453 921 487
rect 973 453 1007 487
rect 1109 453 1143 487
rect 1195 453 1229 487
rect 1281 453 1315 487
rect 1533 683 1567 717
rect 1533 595 1567 629
rect 1643 683 1677 717
rect 1643 595 1677 629
rect 1447 453 1481 487
rect 1533 453 1567 487
<< poly >>
rect 436 768 466 794
rect 1338 768 1368 794
rect 1602 768 1632 794
rect 80 568 110 594
rect 166 568 196 594
rect 252 568 282 594
rect 338 568 368 594
rect 80 409 110 440
rect 58 393 112 409
rect 58 359 68 393
rect 102 359 112 393
rect 58 343 112 359
rect 80 142 110 343
rect 166 339 196 440
rect 154 323 208 339
rect 154 289 164 323
rect 198 289 208 323
rect 154 273 208 289
rect 166 142 196 273
rect 252 231 282 440
rect 338 271 368 440
rect 436 271 466 684
rect 932 665 1016 695
rect 1100 665 1126 695
rect 818 653 872 655
rect 818 639 876 653
rect 718 593 772 609
rect 718 559 728 593
rect 762 559 772 593
rect 818 605 828 639
rect 862 605 876 639
rect 818 589 876 605
rect 718 543 772 559
rect 632 512 662 538
rect 742 512 772 543
rect 846 512 876 589
rect 932 512 962 665
rect 1195 653 1249 655
rect 1195 639 1270 653
rect 1195 605 1205 639
rect 1239 605 1270 639
rect 1195 589 1270 605
rect 1154 512 1184 538
rect 1240 512 1270 589
rect 338 255 466 271
rect 240 215 294 231
rect 240 181 250 215
rect 284 181 294 215
rect 240 165 294 181
rect 338 221 397 255
rect 431 221 466 255
rect 338 205 466 221
rect 252 142 282 165
rect 338 142 368 205
rect 436 142 466 205
rect 632 397 662 428
rect 632 381 700 397
rect 632 347 656 381
rect 690 347 700 381
rect 632 331 700 347
rect 632 142 662 331
rect 742 142 772 428
rect 846 318 876 428
rect 932 388 962 428
rect 1031 388 1085 396
rect 1154 388 1184 428
rect 932 380 1184 388
rect 932 358 1041 380
rect 932 318 962 358
rect 1031 346 1041 358
rect 1075 358 1184 380
rect 1075 346 1085 358
rect 1031 330 1085 346
rect 1154 318 1184 358
rect 1240 318 1270 428
rect 1338 406 1368 684
rect 1434 593 1488 609
rect 1434 559 1444 593
rect 1478 559 1488 593
rect 1434 557 1488 559
rect 1434 553 1507 557
rect 1434 527 1522 553
rect 1492 512 1522 527
rect 1338 390 1396 406
rect 1338 356 1352 390
rect 1386 356 1396 390
rect 1338 340 1396 356
rect 1338 318 1368 340
rect 846 220 876 246
rect 932 130 962 246
rect 1154 220 1184 246
rect 1240 133 1270 246
rect 1338 220 1368 246
rect 1492 142 1522 428
rect 1602 397 1632 568
rect 1564 381 1632 397
rect 1564 347 1574 381
rect 1608 347 1632 381
rect 1564 331 1632 347
rect 1602 188 1632 331
rect 1228 117 1282 133
rect 1228 83 1238 117
rect 1272 83 1282 117
rect 1228 67 1282 83
rect 80 32 110 58
rect 166 32 196 58
rect 252 32 282 58
rect 338 32 368 58
rect 436 32 466 58
rect 632 32 662 58
rect 742 32 772 58
rect 932 32 962 58
rect 1492 32 1522 58
rect 1602 32 1632 58
<< polycont >>
rect 68 359 102 393
rect 164 289 198 323
rect 728 559 762 593
rect 828 605 862 639
rect 1205 605 1239 639
rect 250 181 284 215
rect 397 221 431 255
rect 656 347 690 381
rect 1041 346 1075 380
rect 1444 559 1478 593
rect 1352 356 1386 390
rect 1574 347 1608 381
rect 1238 83 1272 117
<< locali >>
rect 0 833 1748 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1409 833
rect 1443 799 1501 833
rect 1535 799 1593 833
rect 1627 799 1685 833
rect 1719 799 1748 833
rect 0 768 1748 799
rect 379 734 413 768
rect 1041 740 1075 768
rect 463 700 479 734
rect 513 700 529 734
rect 1379 734 1413 768
rect 379 684 413 700
rect 35 571 413 605
rect 35 521 69 571
rect 35 471 69 487
rect 121 521 155 537
rect 121 471 155 487
rect 207 521 241 571
rect 207 471 241 487
rect 293 521 327 537
rect 293 471 327 487
rect 379 521 413 571
rect 379 471 413 487
rect 479 393 513 700
rect 1041 690 1075 706
rect 1277 700 1293 734
rect 1327 700 1343 734
rect 1025 639 1041 654
rect 728 593 762 609
rect 812 605 828 639
rect 862 620 1041 639
rect 1075 639 1091 654
rect 1075 620 1205 639
rect 862 605 1205 620
rect 1239 605 1255 639
rect 587 559 728 571
rect 1293 571 1327 700
rect 1379 684 1413 700
rect 1533 717 1567 768
rect 1533 629 1567 683
rect 587 537 762 559
rect 885 537 1007 571
rect 587 487 621 537
rect 793 487 827 503
rect 571 453 587 487
rect 621 453 637 487
rect 681 453 697 487
rect 731 453 747 487
rect 52 359 68 393
rect 102 359 513 393
rect 121 289 164 323
rect 198 289 214 323
rect 121 153 155 289
rect 305 215 339 323
rect 234 181 250 215
rect 284 181 339 215
rect 305 153 339 181
rect 397 255 431 323
rect 397 153 431 221
rect 479 117 513 359
rect 587 117 621 453
rect 793 437 827 453
rect 887 487 921 503
rect 656 390 690 397
rect 887 390 921 453
rect 973 487 1007 537
rect 1109 537 1327 571
rect 1444 593 1478 609
rect 1444 543 1478 559
rect 1109 487 1143 537
rect 973 437 1007 453
rect 656 381 921 390
rect 690 356 921 381
rect 656 331 690 347
rect 801 299 835 315
rect 801 249 835 265
rect 887 299 921 356
rect 1041 380 1075 459
rect 1109 437 1143 453
rect 1195 487 1229 503
rect 887 249 921 265
rect 973 299 1007 315
rect 973 208 1007 265
rect 783 174 1007 208
rect 697 117 731 133
rect 783 117 817 174
rect 1041 153 1075 346
rect 1195 390 1229 453
rect 1109 299 1143 315
rect 1109 208 1143 265
rect 1195 299 1229 356
rect 1195 249 1229 265
rect 1281 487 1315 503
rect 1281 208 1315 453
rect 1447 487 1481 503
rect 1533 487 1567 595
rect 1643 717 1677 733
rect 1677 683 1683 717
rect 1643 629 1683 683
rect 1677 595 1683 629
rect 1643 530 1683 595
rect 1517 453 1533 487
rect 1567 453 1583 487
rect 1352 390 1386 406
rect 1447 390 1481 453
rect 1574 390 1608 397
rect 1386 381 1608 390
rect 1386 356 1574 381
rect 1352 340 1386 356
rect 1379 289 1413 305
rect 1379 239 1413 255
rect 1109 174 1155 208
rect 1189 174 1315 208
rect 887 117 921 133
rect 1447 117 1481 356
rect 1574 331 1608 347
rect 1643 220 1719 530
rect 1643 137 1683 220
rect 1533 117 1567 133
rect 19 83 35 117
rect 69 83 85 117
rect 191 83 207 117
rect 241 83 257 117
rect 363 83 379 117
rect 413 83 429 117
rect 463 83 479 117
rect 513 83 529 117
rect 571 83 587 117
rect 621 83 637 117
rect 767 83 783 117
rect 817 83 833 117
rect 957 83 973 117
rect 1007 83 1238 117
rect 1272 83 1288 117
rect 1431 83 1447 117
rect 1481 83 1497 117
rect 1677 103 1683 137
rect 1643 87 1683 103
rect 35 48 69 83
rect 379 48 413 83
rect 697 48 731 83
rect 887 48 921 83
rect 1533 48 1567 83
rect 0 17 1748 48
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
rect 1719 -17 1748 17
rect 0 -48 1748 -17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
rect 857 799 891 833
rect 949 799 983 833
rect 1041 799 1075 833
rect 1133 799 1167 833
rect 1225 799 1259 833
rect 1317 799 1351 833
rect 1409 799 1443 833
rect 1501 799 1535 833
rect 1593 799 1627 833
rect 1685 799 1719 833
rect 121 487 155 521
rect 293 487 327 521
rect 851 537 885 571
rect 697 453 731 487
rect 1444 559 1478 593
rect 801 265 835 299
rect 1195 356 1229 390
rect 1379 255 1413 289
rect 1155 174 1189 208
rect 207 83 241 117
rect 587 83 621 117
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
<< metal1 >>
rect 0 833 1748 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1225 833
rect 1259 799 1317 833
rect 1351 799 1409 833
rect 1443 799 1501 833
rect 1535 799 1593 833
rect 1627 799 1685 833
rect 1719 799 1748 833
rect 0 768 1748 799
rect 296 533 324 768
rect 115 521 161 533
rect 115 487 121 521
rect 155 487 161 521
rect 115 475 161 487
rect 287 521 333 533
rect 287 487 293 521
rect 327 487 333 521
rect 700 499 728 768
rect 1438 593 1484 605
rect 804 571 897 577
rect 804 537 851 571
rect 885 537 897 571
rect 1438 559 1444 593
rect 1478 559 1484 593
rect 1438 547 1484 559
rect 804 531 897 537
rect 287 475 333 487
rect 691 487 737 499
rect 124 434 152 475
rect 691 453 697 487
rect 731 453 737 487
rect 691 441 737 453
rect 124 406 524 434
rect 496 296 524 406
rect 804 311 832 531
rect 1183 390 1241 396
rect 1183 356 1195 390
rect 1229 387 1241 390
rect 1447 387 1475 547
rect 1229 359 1475 387
rect 1229 356 1241 359
rect 1183 350 1241 356
rect 795 299 841 311
rect 795 296 801 299
rect 496 268 801 296
rect 195 117 253 123
rect 195 83 207 117
rect 241 107 253 117
rect 496 107 524 268
rect 795 265 801 268
rect 835 265 841 299
rect 795 253 841 265
rect 1373 289 1419 301
rect 1373 255 1379 289
rect 1413 255 1419 289
rect 1373 243 1419 255
rect 1143 208 1201 214
rect 1143 174 1155 208
rect 1189 174 1201 208
rect 1143 168 1201 174
rect 241 83 524 107
rect 195 79 524 83
rect 575 117 633 123
rect 575 83 587 117
rect 621 107 633 117
rect 1158 107 1186 168
rect 621 83 1186 107
rect 575 79 1186 83
rect 195 77 253 79
rect 575 77 633 79
rect 1382 48 1410 243
rect 0 17 1748 48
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
rect 1719 -17 1748 17
rect 0 -48 1748 -17
<< labels >>
rlabel locali 1041 153 1075 459 0 CLK
port 1 nsew clock input
rlabel locali 121 153 155 323 0 D
port 2 nsew signal input
rlabel locali 305 153 339 323 0 SI
port 4 nsew signal input
rlabel locali 397 153 431 323 0 SE
port 3 nsew signal input
rlabel locali 1643 87 1683 717 0 Q
port 9 nsew signal output
rlabel metal1 0 -48 1748 48 0 VGND
port 5 nsew ground bidirectional
rlabel metal1 0 768 1748 864 0 VPWR
port 8 nsew power bidirectional
rlabel pwell 0 0 1748 20 0 VNB
port 6 nsew ground bidirectional
rlabel nwell 0 796 1748 816 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1748 816
string GENERATED_BY cells/grims12t_sdff_1/grims12t_sdff_1.tcl, Magic Tcl; generated file, edit the script
string LEFclass CORE
string LEFsite grims12t_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 392 809 816 809 548 1432 629 809 731 1432 816 809 629 980 731 1136 629 1432 731 1432 392 1748 816
string MASKHINTS_NSDM 0 -38 1748 392
string MASKHINTS_PSDM 0 392 1748 854
<< end >>
