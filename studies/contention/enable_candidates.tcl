# Footers and clamp of lsup_en_x1, with EN tied high
set enable {enable 1 lf 0.6 wc 1.0 lc 0.5}

list \
    [contention::candidate drawn] \
    [contention::candidate n6_f2 {*}$enable wn 6.0 ngn 3 wf 2.0 ngf 1] \
    [contention::candidate n6_f4 {*}$enable wn 6.0 ngn 3 wf 4.0 ngf 2] \
    [contention::candidate n6_f6 {*}$enable wn 6.0 ngn 3 wf 6.0 ngf 3] \
    [contention::candidate n8_f2 {*}$enable wn 8.0 ngn 4 wf 2.0 ngf 1] \
    [contention::candidate n8_f4 {*}$enable wn 8.0 ngn 4 wf 4.0 ngf 2] \
    [contention::candidate n8_f6 {*}$enable wn 8.0 ngn 4 wf 6.0 ngf 3]
