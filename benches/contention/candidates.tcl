list \
    [contention::candidate n4_p05     wn 4.0 ngn 4 lp 0.5] \
    [contention::candidate n4_p05_k06 wn 4.0 ngn 4 lp 0.5 keeper 1 lk 0.6] \
    [contention::candidate n6_p05     wn 6.0 ngn 6 lp 0.5] \
    [contention::candidate n6_p05_k06 wn 6.0 ngn 6 lp 0.5 keeper 1 lk 0.6] \
    [contention::candidate n6_p07     wn 6.0 ngn 6 lp 0.7] \
    [contention::candidate n6_p07_k06 wn 6.0 ngn 6 lp 0.7 keeper 1 lk 0.6] \
    [contention::candidate n6_p07_k20 wn 6.0 ngn 6 lp 0.7 keeper 1 lk 2.0] \
    [contention::candidate n6_p10_k06 wn 6.0 ngn 6 lp 1.0 keeper 1 lk 0.6] \
    [contention::candidate drawn      wn 6.0 ngn 3 lp 0.6 keeper 1 lk 1.0 wyp 2.0 ngyp 2 wyn 1.76 ngyn 4] \
    [contention::candidate kit kind kit]
