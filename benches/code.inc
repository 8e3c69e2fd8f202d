* code: the bit k of a trim code
* ngspice writes a .func call out in .control lines too, as text: this one definition serves the sources
* and the control blocks alike, on a number or a vector of codes (hence ^, which both languages read).
.func bit(c,k) {floor(c/2^k) - 2*floor(c/2^(k+1))}
