* Model sections of the mismatch-header tests
.LIB mos_tt
.ENDL mos_tt
.LIB mos_tt_mismatch
.ENDL mos_tt_mismatch
.LIB mos_ss
.ENDL mos_ss
