# STUDY
STUDY := x1_op ft x1_rate
STUDYX := other
build/study/%.out: study/%.sp
