[tt]
cross_ps_rise = 230.0
aperture_ps_rise = -60.0
slope_v_per_ps_rise = 0.1
coarse_slope_v_per_ps_rise = 0.02
coarse_v_rise = -0.03
cross_ps_fall = 225.0
aperture_ps_fall = -64.0
slope_v_per_ps_fall = 0.08
coarse_slope_v_per_ps_fall = 0.02
coarse_v_fall = -0.01
aperture_ps = -62.0
driver_delay_ps = 80.0
