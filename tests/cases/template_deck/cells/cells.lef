MACRO cell_good
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END cell_good
MACRO rail_027
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END rail_027
MACRO rail_029
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END rail_029
MACRO rail_off_centre
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END rail_off_centre
MACRO rail_short
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END rail_short
MACRO rail_none
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END rail_none
MACRO nwell_low
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END nwell_low
MACRO nwell_high
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END nwell_high
MACRO nwell_narrow
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END nwell_narrow
MACRO psd_high
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END psd_high
MACRO psd_island
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END psd_island
MACRO pin_exact
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END pin_exact
MACRO pin_short
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END pin_short
MACRO pin_off
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END pin_off
MACRO pins_off_first
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END pins_off_first
MACRO window_limit
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END window_limit
MACRO nmos_high
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END nmos_high
MACRO pmos_low
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END pmos_low
MACRO activ_limit
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END activ_limit
MACRO activ_left
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END activ_left
MACRO activ_right
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END activ_right
MACRO metal1_right
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END metal1_right
MACRO cont_left
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END cont_left
MACRO width_off
  CLASS CORE ;
  SIZE 1.445 BY 3.36 ;
END width_off
MACRO height_off
  CLASS CORE ;
  SIZE 1.44 BY 3.365 ;
END height_off
MACRO lef_differs
  CLASS CORE ;
  SIZE 1.92 BY 3.36 ;
END lef_differs
MACRO label_bare
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END label_bare
MACRO port_unlabelled
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END port_unlabelled
MACRO pins_off_second
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END pins_off_second
MACRO metal2_limit
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END metal2_limit
MACRO metal2_low
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END metal2_low
MACRO metal2_high
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END metal2_high
