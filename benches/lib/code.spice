* ==============================================================================
* code.spice              CODE pins from the vector output_code
* ==============================================================================
.control
foreach bit 0 1 2
  let level = floor(output_code / 2^$bit) - 2 * floor(output_code / 2^($bit + 1))
  if level > 0.5
    alter rcode{$bit}_up r=1k
    alter rcode{$bit}_dn r=1e12
  else
    alter rcode{$bit}_up r=1e12
    alter rcode{$bit}_dn r=1k
  end
end
.endc
