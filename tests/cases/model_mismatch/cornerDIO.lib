* Diode sections of the mismatch-header tests, with no mismatch twin
.LIB dio_tt
.ENDL dio_tt
