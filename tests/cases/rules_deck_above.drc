# frozen_string_literal: true

-> do
    Via1.ext_outside(EdgeSeal).ext_enclosed(Metal2_outside_EdgeSeal, 0.005.um, max_angle: 180)
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
-> do
    V1_Nsram_outside_EdgeSeal.drc(primary-secondary(Metal2_outside_EdgeSeal))
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (For vias at Metal2 corners at least one side must be treated as an endcap and for the other sides rule M2.c can be applied.) = 0.051")
-> do
    Metal2_outside_EdgeSeal.ext_with_area([["<", 0.144.um2]])
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")
-> do
    Cont.not(Activ).not(GatPoly)
end.().output("Cnt.g", "Cont must be within Activ or GatPoly")
