# frozen_string_literal: true

-> do
    Via1.ext_outside(EdgeSeal).ext_enclosed(Metal2_outside_EdgeSeal, 0.005.um, max_angle: 180)
-> do
    V1_Nsram_outside_EdgeSeal.drc(primary-secondary(Metal2_outside_EdgeSeal))
-> do
    Metal2_outside_EdgeSeal.ext_with_area([["<", 0.144.um2]])
-> do
    Cont.not(Activ).not(GatPoly)
