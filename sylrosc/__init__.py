"""sylrosc: a trimmed 4.00 MHz, 5 uA clock macro on SKY130 (Python side: runner, characterisation, benches)."""
