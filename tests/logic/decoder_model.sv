package decoder_model;

  localparam int SEGMENTS     = 15;
  localparam int BITS         = 6;
  localparam int SEGMENT_SIZE = 64;  // units per thermometer segment
  localparam int DUMP         = 4;   // destination index after IN0..IN3

  // Flat maps, one bit per source and destination, because Icarus cannot index two packed levels by variables.
  typedef logic [(DUMP+1)*SEGMENTS-1:0] segment_map_t;  // bit destination*SEGMENTS + segment-1
  typedef logic [(DUMP+1)*BITS-1:0]     bit_map_t;      // bit destination*BITS + bit_index

  // MIRROR OF A SEGMENT
  function automatic int mirror_of_segment(int segment);
    int mirror;
    mirror = 0;
    for (int boundary = 5; boundary <= segment; boundary += 4)
      mirror++;
    return mirror;
  endfunction

  function automatic int segments_on(int value);
    int count;
    count = 0;
    for (int segment = 1; segment <= SEGMENTS; segment++)
      if (value >= segment * SEGMENT_SIZE)
        count++;
    return count;
  endfunction

  // SEGMENT LANDING
  function automatic segment_map_t segment_landing(int value);
    segment_map_t map;
    map = '0;
    for (int segment = 1; segment <= SEGMENTS; segment++)
      if (value >= segment * SEGMENT_SIZE)
        map[mirror_of_segment(segment)*SEGMENTS + segment-1] = 1'b1;
      else
        map[DUMP*SEGMENTS + segment-1] = 1'b1;
    return map;
  endfunction

  // LSB LANDING
  // The sub-DAC sits on the mirror that the next segment to turn on will join.
  function automatic bit_map_t bit_landing(int value);
    bit_map_t map;
    int       mirror;
    int       remainder;
    map       = '0;
    mirror    = mirror_of_segment(segments_on(value) + 1);
    remainder = value % SEGMENT_SIZE;
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if ((remainder / (1 << bit_index)) % 2 == 1)
        map[mirror*BITS + bit_index] = 1'b1;
      else
        map[DUMP*BITS + bit_index] = 1'b1;
    return map;
  endfunction

  // UNITS PER MIRROR
  function automatic int mirror_units(int value, int mirror);
    segment_map_t segments;
    bit_map_t     bits;
    int           units;
    segments = segment_landing(value);
    bits     = bit_landing(value);
    units    = 0;
    for (int segment = 1; segment <= SEGMENTS; segment++)
      if (segments[mirror*SEGMENTS + segment-1])
        units += SEGMENT_SIZE;
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if (bits[mirror*BITS + bit_index])
        units += 1 << bit_index;
    return units;
  endfunction

  // EXPECTED OUTPUTS
  function automatic logic [SEGMENTS:1] expected_seg(int value, bit in_reset);
    segment_map_t       segments;
    logic [SEGMENTS:1]  seg;
    segments = segment_landing(value);
    seg      = '0;
    if (!in_reset)
      for (int mirror = 0; mirror < DUMP; mirror++)
        seg |= segments[mirror*SEGMENTS +: SEGMENTS];
    return seg;
  endfunction

  // Packed as lsel[bit_index][destination], so bit bit_index*(DUMP+1) + destination.
  function automatic logic [BITS*(DUMP+1)-1:0] expected_lsel(int value, bit in_reset);
    bit_map_t                   bits;
    logic [BITS*(DUMP+1)-1:0]   lsel;
    bits = bit_landing(value);
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      for (int destination = 0; destination <= DUMP; destination++)
        lsel[bit_index*(DUMP+1) + destination] = in_reset ? (destination == DUMP) : bits[destination*BITS + bit_index];
    return lsel;
  endfunction

endpackage
