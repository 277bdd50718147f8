# The plan's first estimate, which every candidate but drawn starts from
set estimate {wn 4.0 ngn 4 ln 0.45 wp 0.3 ngp 1 lp 0.5 keeper 0 wk 0.3 lk 0.6
    wyp 2.0 ngyp 2 lyp 0.5 wyn 1.0 ngyn 1 lyn 0.6}

list \
    [contention::candidate n4_p05     {*}$estimate wn 4.0 ngn 4 lp 0.5] \
    [contention::candidate n4_p05_k06 {*}$estimate wn 4.0 ngn 4 lp 0.5 keeper 1 lk 0.6] \
    [contention::candidate n6_p05     {*}$estimate wn 6.0 ngn 6 lp 0.5] \
    [contention::candidate n6_p05_k06 {*}$estimate wn 6.0 ngn 6 lp 0.5 keeper 1 lk 0.6] \
    [contention::candidate n6_p07     {*}$estimate wn 6.0 ngn 6 lp 0.7] \
    [contention::candidate n6_p07_k06 {*}$estimate wn 6.0 ngn 6 lp 0.7 keeper 1 lk 0.6] \
    [contention::candidate n6_p07_k20 {*}$estimate wn 6.0 ngn 6 lp 0.7 keeper 1 lk 2.0] \
    [contention::candidate n6_p10_k06 {*}$estimate wn 6.0 ngn 6 lp 1.0 keeper 1 lk 0.6] \
    [contention::candidate drawn] \
    [contention::candidate kit kind kit]
