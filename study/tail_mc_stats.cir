statistics of the tail ratio samples of tail_mc.sp
* Sourced by the control section of tail_mc.sp after its samples, and by
* tests/study.test on samples of its own.  Reads samples and, at tt and
* ss, CORNER_high, CORNER_low and CORNER_balance, one value a sample.  The
* greater and lesser of the two steered states are taken sample by sample,
* as signoff's rows read x1_dc's _greatest and _least; sigma is the sample
* sigma (n - 1).
.control
foreach c tt ss
  let high = {$c}_high
  let low = {$c}_low
  let balance = {$c}_balance
  let greatest = high
  let least = low
  let n = 0
  while n < samples
    if low[n] > high[n]
      let greatest[n] = low[n]
      let least[n] = high[n]
    end
    let n = n + 1
  end
  foreach fig greatest least balance
    let mean = mean({$fig})
    let sigma = sqrt(mean(({$fig} - mean)^2) * samples / (samples - 1))
    let minus3 = mean - 3 * sigma
    let plus3 = mean + 3 * sigma
    let lo = vecmin({$fig})
    let hi = vecmax({$fig})
    echo "mc_{$fig}_mean_$c = $&mean"
    echo "mc_{$fig}_sigma_$c = $&sigma"
    echo "mc_{$fig}_minus3_$c = $&minus3"
    echo "mc_{$fig}_plus3_$c = $&plus3"
    echo "mc_{$fig}_least_$c = $&lo"
    echo "mc_{$fig}_greatest_$c = $&hi"
  end
end
.endc
.end
