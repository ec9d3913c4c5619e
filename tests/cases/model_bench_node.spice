* node 1 loads of the held-pair tests: 1k and 2k to ground, 1/3k S between P and N when the
* common mode is free; 1 nF floating and 2 x 2 nF to ground, 2 nF between P and N
r1p n1p 0 1k
r1n n1n 0 2k
cf n1p n1n 1n
cgp n1p 0 2n
cgn n1n 0 2n
