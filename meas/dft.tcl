# Single-bin DFT of a sampled waveform

namespace eval dft {
    variable least_samples 20
}

# amplitude at one frequency over [from, to)
proc dft::amplitude {times values frequency from to} {
    variable least_samples
    set omega [expr {2 * acos(-1) * $frequency}]
    # Both ends move back by 1 fs, so a sample that sits on an end by
    # rounding is counted once.
    set from [expr {$from - 1e-15}]
    set to [expr {$to - 1e-15}]
    set in_phase 0.0
    set quadrature 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time < $to} {
            set in_phase [expr {$in_phase + $value * cos($omega * $time)}]
            set quadrature [expr {$quadrature + $value * sin($omega * $time)}]
            incr count
        }
    }
    if {$count < $least_samples} {
        error "dft: $count samples from [format %g $from] to [format %g $to] s; the run is too short or too coarse"
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / $count}]
}
