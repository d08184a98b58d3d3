// the controller's flops on VDDP, unknown from ISO's rise until VDDP is back (iso_in falls); its reset input too,
// so that VDDP's return, with ISO still high, gives the reset its falling edge. The includer defines VHR_CTRL as
// the controller's instance. Verilator has no unknown: there the flops take arbitrary values and the reset
// input and the synchroniser 1, so that the reset still falls on them as VDDP returns.
`ifdef VERILATOR
logic [31:0] vddp_junk;
`define VHR_UNKNOWN(bits) vddp_junk[bits]
`else
`define VHR_UNKNOWN(bits) 'x
`endif

task automatic vddp_down();
`ifdef VERILATOR
    vddp_junk = $urandom;
    force `VHR_CTRL.rst_n = 1'b1;
`else
    force `VHR_CTRL.rst_n = 1'bx;
`endif
`ifdef VERILATOR
    force `VHR_CTRL.rst_pipe = 2'b11;
`else
    force `VHR_CTRL.rst_pipe = 2'bxx;
`endif
    force `VHR_CTRL.state = `VHR_UNKNOWN(3:2);
    force `VHR_CTRL.accept = `VHR_UNKNOWN(4);
    force `VHR_CTRL.slp = `VHR_UNKNOWN(5);
    force `VHR_CTRL.park = `VHR_UNKNOWN(6);
    force `VHR_CTRL.light_n = `VHR_UNKNOWN(7);
    force `VHR_CTRL.rdy = `VHR_UNKNOWN(8);
    force `VHR_CTRL.ds = `VHR_UNKNOWN(9);
endtask

task automatic vddp_up();
    release `VHR_CTRL.rst_pipe;
    release `VHR_CTRL.state;
    release `VHR_CTRL.accept;
    release `VHR_CTRL.slp;
    release `VHR_CTRL.park;
    release `VHR_CTRL.light_n;
    release `VHR_CTRL.rdy;
    release `VHR_CTRL.ds;
    release `VHR_CTRL.rst_n;
endtask
`undef VHR_UNKNOWN
