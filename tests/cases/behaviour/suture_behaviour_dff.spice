.subckt suture_behaviour_dff CLK D VGND VNB VPB VPWR Q
.param t0=0.1 tr=0.02 boundary=0.002 window=0.05 t_sample=0.025 t_width=0.05
.param k='0.1/(1/boundary - 1/window)'
.param g_track=100 g_reset=1

* AGES
* Integrators in volts per nanosecond. After a full linear ramp, the integral of the ramp's
* fraction equals the time since its 50% point exactly, so the data-to-clock separation is the
* difference of two ages and needs no sampling at the crossing itself.
Cclock clock_age 0 1p
Rclock clock_age 0 1e12
Bclock 0 clock_age I='(time > 0 ? 1m*v(clk,vgnd)/v(vpwr,vgnd) : 0) - (v(clk,vgnd) < 0.01*v(vpwr,vgnd) ? g_reset*v(clock_age) : 0)'
Crise rise_age 0 1p
Rrise rise_age 0 1e12
Brise 0 rise_age I='(time > 0 ? 1m*v(d,vgnd)/v(vpwr,vgnd) : 0) - (v(d,vgnd) < 0.01*v(vpwr,vgnd) ? g_reset*v(rise_age) : 0)'
Cfall fall_age 0 1p
Rfall fall_age 0 1e12
Bfall 0 fall_age I='(time > 0 ? 1m*(1 - v(d,vgnd)/v(vpwr,vgnd)) : 0) - (v(d,vgnd) > 0.99*v(vpwr,vgnd) ? g_reset*v(fall_age) : 0)'

* SEPARATION
* Positive when the last data edge crossed 50% before the clock did.
Bseparation separation 0 V='v(d,vgnd) > 0.5*v(vpwr,vgnd) ? v(rise_age) - v(clock_age) : v(fall_age) - v(clock_age)'

* SAMPLES
* Taken once per cycle while the clock age is inside its sample window, and held otherwise.
Cdelay delay 0 1p
Rdelay delay 0 1e12
Bdelay 0 delay I='v(clock_age) > t_sample && v(clock_age) < t_sample + t_width ? g_track*(min(t0*(1 + k*max(0, 1/max(v(separation), 1e-9) - 1/window)), 1000) - v(delay)) : 0'
Ccaptured captured 0 1p
Rcaptured captured 0 1e12
Bcaptured 0 captured I='v(clock_age) > t_sample && v(clock_age) < t_sample + t_width ? g_track*(((v(d,vgnd) > 0.5*v(vpwr,vgnd)) == (v(separation) > 0) ? v(vpwr,vgnd) : 0) - v(captured)) : 0'
Cstate state 0 1p
Rstate state 0 1e12
Bstate 0 state I='v(clk,vgnd) < 0.5*v(vpwr,vgnd) ? g_track*((v(q,vgnd) > 0.5*v(vpwr,vgnd) ? v(vpwr,vgnd) : 0) - v(state)) : 0'

* OUTPUT
* A linear ramp of tr nanoseconds centred on the clock's 50% point plus the sampled delay.
Bq q vgnd V='v(state) + (v(captured) - v(state))*max(0, min(1, (v(clock_age) - v(delay))/tr + 0.5))'
.ends
