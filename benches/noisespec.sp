* ------------------------------------------------------------------------------
* noisespec.sp    noise spectrum from 100 Hz to 100 MHz
* ------------------------------------------------------------------------------

.include fixture_dark.sp

iph    in     0      dc 0 ac 1

.control
noise v(out) iph dec 10 100 100meg

* ---- Spectrum --------------------------------------------------------------------
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noisespec.txt inoise_spectrum onoise_spectrum

* ---- Output noise to 10 MHz ------------------------------------------------------
* The co-simulated sequencer serves one analysis only, so the band to 10 MHz
* is integrated here in the same way as ngspice's own noise2 total, a power
* law in each interval. Over the whole sweep the two must agree.
let frequency_hz = real(frequency)
let power = onoise_spectrum * onoise_spectrum
let last = length(power) - 1
let before = last - 1
let f1 = frequency_hz[0,$&before]
let f2 = frequency_hz[1,$&last]
let p1 = power[0,$&before]
let p2 = power[1,$&last]
let slope = ln(p2 / p1) / ln(f2 / f1) + 1
let flat = abs(slope) lt 1e-6
let piece = p1 * f1 * (flat * ln(f2 / f1) + (1 - flat) * (exp(slope * ln(f2 / f1)) - 1) / (slope + flat))
let band = f2 le 10.000001meg
let out_noise_10m_uv = sqrt(mean(piece * band) * length(piece)) / 1u
let sweep_uv = sqrt(mean(piece) * length(piece)) / 1u

let out_noise_100m_uv = noise2.onoise_total / 1u
let integration_error_pct = 100 * (sweep_uv / out_noise_100m_uv - 1)
echo "out_noise_10m_uv = $&out_noise_10m_uv"
echo "out_noise_100m_uv = $&out_noise_100m_uv"
echo "integration_error_pct = $&integration_error_pct"
rusage time
.endc

.end
