tfc core loop gain at the pmos gate line, trim_r1 codes 0, 8 and 15 with trim_r2 at 0
.include ../cells/tfc_core.spice
.include loop.inc

vdd vdd 0 {vdd}

.control
set num_threads=1
save vprobe_core#branch gate_p gate_p_ota
alterparam r2_follows=0
foreach code 0 8 15
  if $code = 0
    alterparam bit0=0
    alterparam bit1=0
    alterparam bit2=0
    alterparam bit3=0
  end
  if $code = 8
    alterparam bit3=1
  end
  if $code = 15
    alterparam bit0=1
    alterparam bit1=1
    alterparam bit2=1
  end

  alterparam inject_core_v=1
  alterparam inject_core_i=0
  reset
  ac dec 20 10 100meg
  wrdata voltage_code$code v(gate_p_ota) v(gate_p)

  alterparam inject_core_v=0
  alterparam inject_core_i=1
  reset
  ac dec 20 10 100meg
  wrdata current_code$code i(vprobe_core)
end
.endc
.end
