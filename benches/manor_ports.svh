// ------------------------------------------------------------------------------
// manor_ports.svh    Port connections of the logic modules
// ------------------------------------------------------------------------------

`ifndef MANOR_PORTS_SVH
`define MANOR_PORTS_SVH

// Every testbench connects the modules by name to nets of the port's own name
`define MANOR_CAL_PORTS \
    .ref_clk   (ref_clk), \
    .en        (en), \
    .test      (test), \
    .amp_en    (amp_en), \
    .target    (target), \
    .div64     (div64), \
    .amp_done  (amp_done), \
    .band      (band), \
    .park      (park), \
    .done      (done), \
    .gate      (gate), \
    .amp_start (amp_start)

`define MANOR_AMP_PORTS \
    .ref_clk  (ref_clk), \
    .en       (en), \
    .start    (start), \
    .above    (above), \
    .amp      (amp), \
    .amp_done (amp_done)

`define MANOR_LOGIC_PORTS \
    .ref_clk (ref_clk), \
    .en      (en), \
    .test    (test), \
    .amp_en  (amp_en), \
    .target  (target), \
    .div64   (div64), \
    .above   (above), \
    .band    (band), \
    .amp     (amp), \
    .park    (park), \
    .done    (done), \
    .gate    (gate)

`endif
