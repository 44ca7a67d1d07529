// OPHID logic for d_cosim

`timescale 1ps/1ps

module ophid_cosim #(
    parameter int BAND = 16,
    parameter int ICP = 32,
    parameter int RATIO = 16,
    parameter int INTEG = 1024,
    parameter int N = 24,
    parameter int POST = 0,
    parameter int KI = 2,
    parameter int CLOSED = 0,
    parameter int SYNC_CYCLES = 16,
    parameter int PRESET_BIAS = 0,
    parameter int BIAS_CYCLES = 0,
    parameter int PUMP_HOLD = 0
) (
    input  wire [13:0] din,
    output wire [47:32] dout_high,
    output wire [31:0]  dout_low
);

    // Keep every output port at 32 bits or less. The ivlng shim drops the
    // upper word of a wider port and then spins for ever on its lower bits.
    // Both halves in this order bind to the same node list as one dout[47:0].
    wire [47:0] dout;
    assign dout_high = dout[47:32];
    assign dout_low  = dout[31:0];

    wire [10:0] dac;
    wire [4:0]  band;
    wire [5:0]  icp;
    wire [4:0]  ratio;
    wire [4:0]  n;
    wire [1:0]  sel;
    wire        oe, sync, pfd_clr, t2d_clr, cal, ring_en, bias_en, locked, lol;
    wire        hold_up, hold_dn, gm_fast;

    // Preset mode: the registers leave reset in override with these codes
    ophid_logic #(
        .BIAS_CYCLES(BIAS_CYCLES),
        .SYNC_CYCLES(SYNC_CYCLES),
        .CLOSED(CLOSED != 0),
        .PUMP_HOLD(PUMP_HOLD),
        .PRESET(1'b1),
        .PRESET_BAND(5'(BAND)),
        .PRESET_ICP(6'(ICP)),
        .PRESET_RATIO(5'(RATIO)),
        .PRESET_INTEG(11'(INTEG)),
        .PRESET_N(5'(N)),
        .PRESET_POST(2'(POST)),
        .PRESET_KI(3'(KI))
    ) logic_core (
        .clk(din[0]),
        .rst_n(din[1]),
        .psel(1'b0),
        .penable(1'b0),
        .pwrite(1'b0),
        .paddr(3'd0),
        .pwdata(32'd0),
        .prdata(),
        .pready(),
        .pslverr(),
        .cnt(din[11:2]),
        .sign(din[12]),
        .ovr(din[13]),
        .dac(dac),
        .band(band),
        .icp(icp),
        .ratio(ratio),
        .n(n),
        .sel(sel),
        .oe(oe),
        .sync(sync),
        .pfd_clr(pfd_clr),
        .t2d_clr(t2d_clr),
        .cal(cal),
        .ring_en(ring_en),
        .bias_en(bias_en),
        .hold_up(hold_up),
        .hold_dn(hold_dn),
        .gm_fast(gm_fast),
        .locked(locked),
        .lol(lol),
        .word()
    );

    // Hold the bias on from time 0 in the lock run, because the DAC's filtered
    // reference takes tens of microseconds to settle after the bias starts.
    // gm_fast stays low then, because the operating point has already settled the bias.
    wire bias_on = bias_en || PRESET_BIAS != 0;

    // Pack the output vector
    assign dout = {2'b00, lol, locked, gm_fast, hold_dn, hold_up, oe, sel, bias_on, ring_en, pfd_clr, t2d_clr, cal,
                   sync, n, ratio, icp, band, dac};

endmodule
