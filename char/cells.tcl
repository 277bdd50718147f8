# CORNERS
dict set char::corners tt {
    library irid_crossing_typ_1p20V_3p30V_25C
    process tt vdd 1.2 vddh 3.3 temp 25
}
dict set char::corners ss {
    library irid_crossing_slow_1p08V_3p00V_125C
    process ss vdd 1.08 vddh 3.0 temp 125
}

# TABLE INDICES
# Input transitions are 20% to 80% times in ns and loads are in pF.
set char::transitions {0.01 0.08 0.25 0.6 1.5}
set char::loads {0.001 0.01 0.045 0.09 0.18}

# CELLS
dict set char::cells lsup_x1 {
    ports {A Y VDD VDDH VSS}
    rails {VDD VDDH}
    inputs {A {rail VDD}}
    outputs {Y {rail VDDH function A sense positive_unate}}
    arcs {{A Y}}
    states {A 1 !A 0}
    level_shifter LH
}

dict set char::cells lsdn_x1 {
    ports {A Y VDD VDDH VSS}
    rails {VDD VDDH}
    inputs {A {rail VDDH}}
    outputs {Y {rail VDD function A sense positive_unate}}
    arcs {{A Y}}
    states {A 1 !A 0}
    level_shifter HL
}

# An arc's third element holds the other inputs at the level that lets it
# through.
dict set char::cells lsup_en_x1 {
    ports {A EN Y VDD VDDH VSS}
    rails {VDD VDDH}
    inputs {A {rail VDD} EN {rail VDDH enable 1}}
    outputs {Y {rail VDDH function "A & EN" sense positive_unate}}
    arcs {{A Y {EN 1}} {EN Y {A 1}}}
    states {A&EN 1 A&!EN 0 !A&EN 0 !A&!EN 0}
    level_shifter LH
}
