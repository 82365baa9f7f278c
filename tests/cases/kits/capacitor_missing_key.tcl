# kit file case: the capacitor has no side_extension (line 3)
kit capacitor_missing_key
capacitor {model cap_cmim instance {{name} {plus} {minus} cap_cmim w={side}u l={side}u} density 1.5e-15 unit_side 26}
