Activ = source.polygons("1/0")
GatPoly = source.polygons("5/0")
Cont = source.polygons("6/0")
Metal2 = source.polygons("10/0")
Via1 = source.polygons("19/0")

-> do
    [ Activ.ext_enclosed(GatPoly, 0.18.um),
      GatPoly.inside(Activ)
    ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.()
-> do
    Gate.ext_rectangles(true, false, nil, nil, nil, inverted: true)
end.().output("Gat.f", "45-degree and 90-degree angles for GatPoly on Activ area are not allowed")
-> do
    Cont.ext_separation(GatPoly, 0.11.um)
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")
-> do
    Via1.ext_enclosed(Metal2, 0.05.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (For vias at Metal2 corners at least one side must be treated as an endcap.) = 0.05")
