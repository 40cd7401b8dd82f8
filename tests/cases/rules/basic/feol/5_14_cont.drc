if TABLES.include?('cont') || FEOL
  # Rule Cnt.e: Min. Cont on GatPoly space
  # to Activ is 0.14 um
  cnt_e_value = drc_rules['Cnt_e'].to_f
  cnt_e_l = cont_sq.and(gatpoly_drw).sep(activ_drw, cnt_e_value.um, euclidian)
  cnt_e_l.output('Cnt.e', "5.14. Cnt.e Min. Cont on GatPoly space to Activ is #{cnt_e_value} um")
end
