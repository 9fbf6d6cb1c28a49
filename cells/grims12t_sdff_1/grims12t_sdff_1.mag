magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1308 3284 2124
<< nwell >>
rect 0 392 2024 854
<< pwell >>
rect 0 0 2024 392
<< scnmos >>
rect 105 60 135 144
rect 242 60 272 144
rect 503 60 533 144
rect 600 60 630 144
rect 765 68 795 140
rect 849 68 879 140
rect 966 60 996 144
rect 1050 60 1080 144
rect 1228 68 1258 140
rect 1312 68 1342 140
rect 1436 60 1466 144
rect 1520 60 1550 144
rect 1734 60 1764 190
rect 1870 68 1900 140
<< scpmos >>
rect 765 429 795 513
rect 849 429 879 513
rect 1228 429 1258 513
rect 1312 429 1342 513
rect 1870 429 1900 513
<< scpmoshvt >>
rect 105 672 135 756
rect 242 672 272 756
rect 503 672 533 756
rect 600 628 630 756
rect 966 672 996 756
rect 1050 628 1080 756
rect 1436 672 1466 756
rect 1520 628 1550 756
rect 1734 569 1764 769
<< ndiff >>
rect 27 132 105 144
rect 27 98 35 132
rect 69 98 105 132
rect 27 60 105 98
rect 135 132 242 144
rect 135 98 171 132
rect 205 98 242 132
rect 135 60 242 98
rect 272 132 355 144
rect 272 98 313 132
rect 347 98 355 132
rect 272 60 355 98
rect 409 132 503 144
rect 409 98 417 132
rect 451 98 503 132
rect 409 60 503 98
rect 533 132 600 144
rect 533 98 544 132
rect 578 98 600 132
rect 533 60 600 98
rect 630 140 710 144
rect 904 140 966 144
rect 630 132 765 140
rect 630 98 653 132
rect 687 98 765 132
rect 630 68 765 98
rect 795 132 849 140
rect 795 98 805 132
rect 839 98 849 132
rect 795 68 849 98
rect 879 68 966 140
rect 630 60 710 68
rect 904 60 966 68
rect 996 132 1050 144
rect 996 98 1006 132
rect 1040 98 1050 132
rect 996 60 1050 98
rect 1080 140 1180 144
rect 1372 140 1436 144
rect 1080 132 1228 140
rect 1080 98 1116 132
rect 1150 98 1228 132
rect 1080 68 1228 98
rect 1258 132 1312 140
rect 1258 98 1268 132
rect 1302 98 1312 132
rect 1258 68 1312 98
rect 1342 68 1436 140
rect 1080 60 1180 68
rect 1372 60 1436 68
rect 1466 132 1520 144
rect 1466 98 1476 132
rect 1510 98 1520 132
rect 1466 60 1520 98
rect 1550 132 1628 144
rect 1550 98 1586 132
rect 1620 98 1628 132
rect 1550 60 1628 98
rect 1682 132 1734 190
rect 1682 98 1690 132
rect 1724 98 1734 132
rect 1682 60 1734 98
rect 1764 140 1840 190
rect 1764 132 1870 140
rect 1764 98 1800 132
rect 1834 98 1870 132
rect 1764 68 1870 98
rect 1900 132 1956 140
rect 1900 98 1910 132
rect 1944 98 1956 132
rect 1900 68 1956 98
rect 1764 60 1840 68
<< pdiff >>
rect 27 718 105 756
rect 27 684 35 718
rect 69 684 105 718
rect 27 672 105 684
rect 135 718 242 756
rect 135 684 171 718
rect 205 684 242 718
rect 135 672 242 684
rect 272 718 355 756
rect 272 684 313 718
rect 347 684 355 718
rect 272 672 355 684
rect 409 718 503 756
rect 409 684 417 718
rect 451 684 503 718
rect 409 672 503 684
rect 533 718 600 756
rect 533 684 544 718
rect 578 684 600 718
rect 533 672 600 684
rect 561 628 600 672
rect 630 718 695 756
rect 630 684 653 718
rect 687 684 695 718
rect 630 628 695 684
rect 912 718 966 756
rect 912 684 922 718
rect 956 684 966 718
rect 912 672 966 684
rect 996 718 1050 756
rect 996 684 1006 718
rect 1040 684 1050 718
rect 996 672 1050 684
rect 709 488 765 513
rect 709 454 721 488
rect 755 454 765 488
rect 709 429 765 454
rect 795 488 849 513
rect 795 454 805 488
rect 839 454 849 488
rect 795 429 849 454
rect 879 488 933 513
rect 879 454 889 488
rect 923 454 933 488
rect 879 429 933 454
rect 1023 628 1050 672
rect 1080 718 1160 756
rect 1080 684 1116 718
rect 1150 684 1160 718
rect 1080 628 1160 684
rect 1382 718 1436 756
rect 1382 684 1392 718
rect 1426 684 1436 718
rect 1382 672 1436 684
rect 1466 718 1520 756
rect 1466 684 1476 718
rect 1510 684 1520 718
rect 1466 672 1520 684
rect 1172 488 1228 513
rect 1172 454 1184 488
rect 1218 454 1228 488
rect 1172 429 1228 454
rect 1258 488 1312 513
rect 1258 454 1268 488
rect 1302 454 1312 488
rect 1258 429 1312 454
rect 1342 488 1396 513
rect 1342 454 1352 488
rect 1386 454 1396 488
rect 1342 429 1396 454
rect 1493 628 1520 672
rect 1550 718 1628 756
rect 1550 684 1586 718
rect 1620 684 1628 718
rect 1550 628 1628 684
rect 1682 718 1734 769
rect 1682 684 1690 718
rect 1724 684 1734 718
rect 1682 569 1734 684
rect 1764 718 1842 769
rect 1764 684 1800 718
rect 1834 684 1842 718
rect 1764 569 1842 684
rect 1792 488 1870 513
rect 1792 454 1800 488
rect 1834 454 1870 488
rect 1792 429 1870 454
rect 1900 488 1952 513
rect 1900 454 1910 488
rect 1944 454 1952 488
rect 1900 429 1952 454
<< ndiffc >>
rect 35 98 69 132
rect 171 98 205 132
rect 313 98 347 132
rect 417 98 451 132
rect 544 98 578 132
rect 653 98 687 132
rect 805 98 839 132
rect 1006 98 1040 132
rect 1116 98 1150 132
rect 1268 98 1302 132
rect 1476 98 1510 132
rect 1586 98 1620 132
rect 1690 98 1724 132
rect 1800 98 1834 132
rect 1910 98 1944 132
<< pdiffc >>
rect 35 684 69 718
rect 171 684 205 718
rect 313 684 347 718
rect 417 684 451 718
rect 544 684 578 718
rect 653 684 687 718
rect 922 684 956 718
rect 1006 684 1040 718
rect 721 454 755 488
rect 805 454 839 488
rect 889 454 923 488
rect 1116 684 1150 718
rect 1392 684 1426 718
rect 1476 684 1510 718
rect 1184 454 1218 488
rect 1268 454 1302 488
rect 1352 454 1386 488
rect 1586 684 1620 718
rect 1690 684 1724 718
rect 1800 684 1834 718
rect 1800 454 1834 488
rect 1910 454 1944 488
<< poly >>
rect 105 756 135 782
rect 242 756 272 782
rect 503 756 533 782
rect 600 756 630 782
rect 966 756 996 782
rect 1050 756 1080 782
rect 1436 756 1466 782
rect 1520 756 1550 782
rect 1734 769 1764 795
rect 105 475 135 672
rect 93 459 147 475
rect 93 425 103 459
rect 137 425 147 459
rect 93 409 147 425
rect 242 336 272 672
rect 503 475 533 672
rect 479 459 533 475
rect 479 425 489 459
rect 523 425 533 459
rect 479 409 533 425
rect 407 338 461 354
rect 407 336 417 338
rect 105 306 417 336
rect 105 144 135 306
rect 407 304 417 306
rect 451 304 461 338
rect 407 288 461 304
rect 230 217 284 233
rect 230 183 240 217
rect 274 215 284 217
rect 503 215 533 409
rect 600 398 630 628
rect 765 513 795 539
rect 849 513 879 539
rect 765 398 795 429
rect 575 382 630 398
rect 575 348 585 382
rect 619 348 630 382
rect 575 332 630 348
rect 720 382 795 398
rect 720 348 730 382
rect 764 348 795 382
rect 720 332 795 348
rect 274 185 533 215
rect 274 183 284 185
rect 230 167 284 183
rect 242 144 272 167
rect 503 144 533 185
rect 600 144 630 332
rect 765 140 795 332
rect 849 317 879 429
rect 966 406 996 672
rect 954 390 1008 406
rect 954 356 964 390
rect 998 356 1008 390
rect 954 340 1008 356
rect 849 301 917 317
rect 849 267 873 301
rect 907 267 917 301
rect 849 251 917 267
rect 849 140 879 251
rect 966 144 996 340
rect 1050 232 1080 628
rect 1228 513 1258 539
rect 1312 513 1342 539
rect 1228 317 1258 429
rect 1183 301 1258 317
rect 1183 267 1193 301
rect 1227 267 1258 301
rect 1183 251 1258 267
rect 1038 216 1092 232
rect 1038 182 1048 216
rect 1082 182 1092 216
rect 1038 166 1092 182
rect 1050 144 1080 166
rect 105 34 135 60
rect 242 34 272 60
rect 503 34 533 60
rect 600 34 630 60
rect 765 34 795 68
rect 849 34 879 68
rect 1228 140 1258 251
rect 1312 398 1342 429
rect 1312 382 1380 398
rect 1312 348 1336 382
rect 1370 348 1380 382
rect 1312 332 1380 348
rect 1312 140 1342 332
rect 1436 329 1466 672
rect 1424 313 1478 329
rect 1424 279 1434 313
rect 1468 279 1478 313
rect 1424 263 1478 279
rect 1436 144 1466 263
rect 1520 232 1550 628
rect 1870 595 1987 611
rect 1734 356 1764 569
rect 1870 561 1943 595
rect 1977 561 1987 595
rect 1870 545 1987 561
rect 1870 513 1900 545
rect 1592 340 1764 356
rect 1592 306 1602 340
rect 1636 306 1764 340
rect 1870 317 1900 429
rect 1592 290 1764 306
rect 1508 216 1562 232
rect 1508 182 1518 216
rect 1552 182 1562 216
rect 1734 190 1764 290
rect 1816 301 1900 317
rect 1816 267 1826 301
rect 1860 267 1900 301
rect 1816 251 1900 267
rect 1508 166 1562 182
rect 1520 144 1550 166
rect 966 34 996 60
rect 1050 34 1080 60
rect 1228 34 1258 68
rect 1312 34 1342 68
rect 1870 140 1900 251
rect 1436 34 1466 60
rect 1520 34 1550 60
rect 1734 34 1764 60
rect 1870 34 1900 68
<< polycont >>
rect 103 425 137 459
rect 489 425 523 459
rect 417 304 451 338
rect 240 183 274 217
rect 585 348 619 382
rect 730 348 764 382
rect 964 356 998 390
rect 873 267 907 301
rect 1193 267 1227 301
rect 1048 182 1082 216
rect 1336 348 1370 382
rect 1434 279 1468 313
rect 1943 561 1977 595
rect 1602 306 1636 340
rect 1518 182 1552 216
rect 1826 267 1860 301
<< locali >>
rect 0 833 2024 864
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
rect 1719 799 1777 833
rect 1811 799 1869 833
rect 1903 799 1961 833
rect 1995 799 2024 833
rect 0 768 2024 799
rect 29 718 69 734
rect 29 684 35 718
rect 29 132 69 684
rect 171 718 205 734
rect 171 668 205 684
rect 313 718 347 734
rect 313 663 347 684
rect 305 629 347 663
rect 103 459 137 475
rect 137 425 274 459
rect 103 409 137 425
rect 240 217 274 425
rect 240 167 274 183
rect 29 98 35 132
rect 29 82 69 98
rect 171 146 205 160
rect 171 82 205 98
rect 313 132 347 629
rect 313 82 347 98
rect 417 718 451 734
rect 417 338 451 684
rect 544 718 578 768
rect 544 668 578 684
rect 653 718 687 734
rect 653 488 687 684
rect 922 718 956 734
rect 922 572 956 684
rect 1006 718 1040 768
rect 1006 668 1040 684
rect 1116 718 1150 734
rect 489 459 523 475
rect 489 409 523 425
rect 585 382 619 398
rect 585 332 619 348
rect 417 132 451 304
rect 417 82 451 98
rect 544 132 578 148
rect 544 48 578 98
rect 653 132 687 454
rect 721 538 956 572
rect 721 488 755 538
rect 721 438 755 454
rect 805 488 839 504
rect 730 382 764 398
rect 730 332 764 348
rect 653 82 687 98
rect 805 208 839 454
rect 889 488 923 504
rect 889 438 923 454
rect 1116 488 1150 684
rect 1392 718 1426 734
rect 1392 572 1426 684
rect 1476 718 1510 768
rect 1476 668 1510 684
rect 1586 718 1620 734
rect 964 390 998 406
rect 1116 390 1150 454
rect 1184 538 1426 572
rect 1184 488 1218 538
rect 1184 438 1218 454
rect 1268 488 1302 504
rect 998 356 1150 390
rect 964 340 998 356
rect 873 301 907 317
rect 873 251 907 267
rect 1048 216 1082 232
rect 805 182 1048 208
rect 805 174 1082 182
rect 805 132 839 174
rect 1048 166 1082 174
rect 1116 132 1150 356
rect 1193 301 1227 317
rect 1193 251 1227 267
rect 805 82 839 98
rect 990 98 1006 132
rect 1040 98 1056 132
rect 990 48 1056 98
rect 1116 82 1150 98
rect 1268 208 1302 454
rect 1352 488 1386 504
rect 1352 438 1386 454
rect 1336 382 1370 398
rect 1336 332 1370 348
rect 1586 356 1620 684
rect 1685 718 1724 734
rect 1685 684 1690 718
rect 1586 340 1636 356
rect 1434 313 1468 329
rect 1586 313 1602 340
rect 1468 306 1602 313
rect 1468 290 1636 306
rect 1468 279 1620 290
rect 1434 263 1468 279
rect 1518 216 1552 232
rect 1268 182 1518 208
rect 1268 174 1552 182
rect 1268 132 1302 174
rect 1518 166 1552 174
rect 1586 132 1620 279
rect 1268 82 1302 98
rect 1460 98 1476 132
rect 1510 98 1526 132
rect 1460 48 1526 98
rect 1586 82 1620 98
rect 1685 132 1724 684
rect 1800 718 1834 768
rect 1800 488 1834 684
rect 1943 595 1995 611
rect 1977 561 1995 595
rect 1943 545 1995 561
rect 1800 438 1834 454
rect 1910 488 1944 504
rect 1910 382 1944 454
rect 1864 348 1944 382
rect 1810 267 1826 301
rect 1860 267 1876 301
rect 1685 98 1690 132
rect 1685 82 1724 98
rect 1800 132 1834 148
rect 1800 48 1834 98
rect 1910 132 1944 348
rect 1910 82 1944 98
rect 0 17 2024 48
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
rect 1995 -17 2024 17
rect 0 -48 2024 -17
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
rect 1777 799 1811 833
rect 1869 799 1903 833
rect 1961 799 1995 833
rect 171 684 205 718
rect 171 132 205 146
rect 171 112 205 132
rect 653 454 687 488
rect 585 348 619 382
rect 730 348 764 382
rect 889 454 923 488
rect 1116 454 1150 488
rect 873 267 907 301
rect 1193 267 1227 301
rect 1352 454 1386 488
rect 1336 348 1370 382
rect 1830 348 1864 382
rect 1826 267 1860 301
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
<< metal1 >>
rect 0 833 2024 864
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
rect 1719 799 1777 833
rect 1811 799 1869 833
rect 1903 799 1961 833
rect 1995 799 2024 833
rect 0 768 2024 799
rect 165 718 211 730
rect 165 684 171 718
rect 205 684 211 718
rect 165 672 211 684
rect 174 382 202 672
rect 641 488 935 494
rect 641 454 653 488
rect 687 454 889 488
rect 923 454 935 488
rect 641 448 935 454
rect 1104 488 1398 494
rect 1104 454 1116 488
rect 1150 454 1352 488
rect 1386 454 1398 488
rect 1104 448 1398 454
rect 1824 388 1870 394
rect 573 382 631 388
rect 174 348 585 382
rect 619 348 631 382
rect 174 158 202 348
rect 573 342 631 348
rect 718 382 1870 388
rect 718 348 730 382
rect 764 348 1336 382
rect 1370 348 1830 382
rect 1864 348 1870 382
rect 718 342 1870 348
rect 1824 336 1870 342
rect 861 301 1872 307
rect 861 267 873 301
rect 907 267 1193 301
rect 1227 267 1826 301
rect 1860 267 1872 301
rect 861 261 1872 267
rect 165 146 211 158
rect 165 112 171 146
rect 205 112 211 146
rect 165 100 211 112
rect 0 17 2024 48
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
rect 1995 -17 2024 17
rect 0 -48 2024 -17
<< labels >>
rlabel locali 1943 545 1995 611 0 CLK
port 1 nsew clock input
rlabel locali 29 82 69 734 0 D
port 2 nsew signal input
rlabel locali 489 409 523 475 0 SE
port 3 nsew signal input
rlabel locali 305 629 347 663 0 SI
port 4 nsew signal input
rlabel locali 1685 82 1724 734 0 Q
port 9 nsew signal output
rlabel metal1 0 -48 2024 48 0 VGND
port 5 nsew ground bidirectional
rlabel metal1 0 768 2024 864 0 VPWR
port 8 nsew power bidirectional
rlabel pwell 0 0 2024 20 0 VNB
port 6 nsew ground bidirectional
rlabel nwell 0 796 2024 816 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2024 816
string GENERATED_BY cells/grims12t_sdff_1/grims12t_sdff_1.tcl, Magic Tcl; generated file, edit the script
string LEFclass CORE
string LEFsite grims12t_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 592 2024 816 1698 533 1800 592
string MASKHINTS_NSDM 0 0 2024 392
string MASKHINTS_PSDM 0 392 2024 816
<< end >>
