* ==============================================================================
* trim_leg.spice  switched mirror unit of the bias trim
* ==============================================================================
.subckt trim_leg out rail sw vdd

xu mid rail vdd vdd sg13_lv_pmos w=4u l=2u ng=1      ; the rail's own unit, 1/20 of an output
xs out sw mid vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; on when sw is low, ~10 mV drop at 5 uA
.ends trim_leg
