# lubra-tiles specification table
#
# This dict is fixed. The limits files under signoff/ are written from it by
# spec/limits.tcl, so change neither by hand.

set specification [dict create]

# Operating conditions
dict set specification conditions {
    icp_ua          100
    vdd_nominal     3.3
    vdd_range       {3.0 3.6}
    temperatures    {-40 27 125}
    vout_range      {0.4 2.9}
    vout_centre     1.65
    fref_mhz        50
    phase_sweep_ns  2.0
    dead_zone_ps    50
}

# Corners run on every landing
dict set specification corners short {
    tt_3v3_27   {process tt vdd 3.3 temp 27}
    ss_3v0_125  {process ss vdd 3.0 temp 125 res wcs cap wcs}
    ff_3v6_m40  {process ff vdd 3.6 temp -40 res bcs cap bcs}
    sf_3v0_m40  {process sf vdd 3.0 temp -40}
    fs_3v6_125  {process fs vdd 3.6 temp 125}
}

# Corners of the full characterisation
set full [dict create]
foreach process {tt ss ff sf fs} {
    foreach vdd {3.0 3.3 3.6} {
        foreach temp {-40 27 125} {
            set name [format "%s_%sv%s_%s" $process [string index $vdd 0] [string index $vdd 2] \
                [string map {- m} $temp]]
            dict set full $name [list process $process vdd $vdd temp $temp]
        }
    }
}
dict set specification corners full $full
unset full

# Charge pump and PFD rows
dict set specification rows cp_pfd {
    mismatch {
        figure static.mismatch_pct max 2 unit %
        about "largest |Iup-Idn|/Icp for Vout from 0.4 to 2.9 V"
    }
    up_flatness {
        figure static.iup_drift_pct max 5 unit %
        about "largest change of Iup from its value at Vout = 1.65 V, Vout from 0.4 to 2.9 V"
    }
    down_flatness {
        figure static.idn_drift_pct max 5 unit %
        about "largest change of Idn from its value at Vout = 1.65 V, Vout from 0.4 to 2.9 V"
    }
    startup_current {
        figure static.iup_floor_ua min 50 unit uA
        about "smallest up current for Vout from 0 to 0.4 V with UP held on, so that the loop leaves a discharged filter"
    }
    inl {
        figure transfer.inl_pct max 3 unit %
        about "phase-to-charge INL against the least-squares line, phase error -2 to +2 ns at 50 MHz and Vout = 1.65 V, in percent of Icp times 2 ns"
    }
    dead_zone_lead {
        figure transfer.dz_lead_ratio min 0.7 max 1.3
        about "charge for a +50 ps phase error (reference leads) over Icp times 50 ps"
    }
    dead_zone_lag {
        figure transfer.dz_lag_ratio min 0.7 max 1.3
        about "charge for a -50 ps phase error (reference lags) over -Icp times 50 ps"
    }
    supply_current {
        figure transfer.supply_ua max 350 unit uA
        about "average supply current plus reference current, less the average output current, worst over the phase sweep at 50 MHz"
    }
    area {
        figure cp_pfd.area_um2 max 12000 unit um2
        about "area of the whole block, loop filter excluded"
    }
    mismatch_mc {
        figure static.mismatch_signed_pct min -6 max 6 unit % stretch true samples 40 statistic 3sigma
        about "signed (Iup-Idn)/Icp at the Vout of largest magnitude, 40 fixed-seed mismatch samples"
    }
    lock_time {
        figure loop.lock_us max 10 unit us stretch true
        corners tt_3v3_27 reason "the loop study runs at typical conditions; a 10 us transient of the extracted block at every corner does not fit the 60-minute CI run"
        about "loop with behavioural VCO (2.1 to 2.65 GHz over Vout 0.4 to 2.9 V) and divide-by-48, from Vout = 0.4 V until the VCO stays within 1 MHz of 2.4 GHz"
    }
    ripple {
        figure loop.ripple_mv max 5 unit mV stretch true
        corners tt_3v3_27 reason "the loop study runs at typical conditions; a 10 us transient of the extracted block at every corner does not fit the 60-minute CI run"
        about "peak-to-peak control-voltage ripple over 20 reference cycles after lock"
    }
}

# Primitive rows
dict set specification rows primitives {
    cap_dnl {
        figure cap_bank.dnl_lsb max 0.5 unit LSB stretch true
        about "largest |DNL| of the 5-bit binary-weighted cap_cmim bank, extracted"
    }
    cap_monotonic {
        figure cap_bank.min_step_lsb min 0.5 unit LSB stretch true
        about "smallest capacitance step between adjacent codes of the same bank"
    }
}

# Configurations and the corners that each runs
dict set specification configurations {
    primitives {corners short rows primitives}
    cp_pfd     {corners short rows cp_pfd}
    cp_pfd_pvt {corners full  rows cp_pfd}
}
