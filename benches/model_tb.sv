`timescale 1ns/1ps

// Testbench of the model: its access time as the access deck measures it, at the corner's
// rails and against the block runs' figures at both ends of the supply range and in the
// middle, and one case for each rule that makes it return X.
module model_tb;

  logic        CLK = 1'b0;
  logic        WEN = 1'b0;
  logic [6:0]  WA = 7'd0;
  logic [15:0] DIN = 16'h0000;
  logic        REN = 1'b0;
  logic [6:0]  RA = 7'd0;
  logic        SLEEP = 1'b1;
  wire  [15:0] DOUT;
  wire         READY;
  real         VDD = 1.8;
  real         VDDA = 1.8;
  real         vdd_corner = 1.8;
  real         vdda_corner = 1.8;

  orolinestore dut (.*);

  localparam logic [15:0] UNKNOWN = 16'hxxxx;
  localparam real TOLERANCE_NS = 0.002;  // the model's delays land on the 1 ps grid

  int failures = 0;
  realtime t_edge;

  function automatic logic [15:0] word(input int address);
    return dut.array[16 * address +: 16];
  endfunction

  task automatic check(input string name, input logic pass);
    if (pass !== 1'b1)
      failures++;
    $display("model.case %-24s %s", name, pass === 1'b1 ? "pass" : "FAIL");
  endtask

  // One clock cycle from the middle of a low phase: inputs, 3 ns to the edge, the high
  // phase, then the first part of the low phase. 8 ns high and 6 ns low by default.
  task automatic cycle(input logic wen, input logic [6:0] wa, input logic [15:0] din,
                       input logic ren, input logic [6:0] ra,
                       input real high = 8.0, input real low = 6.0);
    WEN = wen;
    WA = wa;
    DIN = din;
    REN = ren;
    RA = ra;
    #(low / 2);
    CLK = 1'b1;
    t_edge = $realtime;
    #(high);
    CLK = 1'b0;
    #(low / 2);
  endtask

  task automatic idle();
    cycle(1'b0, 7'd0, 16'h0000, 1'b0, 7'd0);
  endtask

  task automatic write(input logic [6:0] address, input logic [15:0] data);
    cycle(1'b1, address, data, 1'b0, 7'd0);
  endtask

  task automatic read(input logic [6:0] address);
    cycle(1'b0, 7'd0, 16'h0000, 1'b1, address);
  endtask

  // sleep after a quiet cycle, and a wake whose first edge comes 16 ns after SLEEP falls
  task automatic sleep();
    idle();
    #1;
    SLEEP = 1'b1;
    #20;
  endtask

  task automatic wake();
    SLEEP = 1'b0;
    #13;
  endtask

  task automatic rails(input real vdd, input real vdda);
    VDD = vdd;
    VDDA = vdda;
    #1;
  endtask

  // access time: read 1 after a read of 0, CLK edge to DOUT settled
  real tacc_seen = -1.0;
  logic measuring = 1'b0;

  always @(DOUT)
    if (measuring && DOUT === 16'hFFFF) begin
      tacc_seen = $realtime - t_edge;
      measuring = 1'b0;
    end

  // words 126 and 127 must hold 0 and all ones
  task automatic access_at(input real vdd, input real vdda, output real tacc);
    rails(vdd, vdda);
    read(7'd126);
    tacc_seen = -1.0;
    measuring = 1'b1;
    read(7'd127);
    measuring = 1'b0;
    tacc = tacc_seen;
  endtask

  // After a read of all ones, a read of 0 keeps the old DOUT until tOH.
  task automatic hold_at(input real expected, output logic held, output logic released);
    WEN = 1'b0;
    REN = 1'b1;
    RA = 7'd126;
    #3;
    CLK = 1'b1;
    #(expected - TOLERANCE_NS);
    held = DOUT === 16'hFFFF;
    #(2 * TOLERANCE_NS);
    released = DOUT === UNKNOWN;
    #(8.0 - expected - TOLERANCE_NS);
    CLK = 1'b0;
    #3;
  endtask

  function automatic logic near(input real measured, input real expected);
    return measured - expected <= TOLERANCE_NS && expected - measured <= TOLERANCE_NS;
  endfunction

  // the block runs' figures, passed in by benches/model.py
  real tacc_measured = -1.0;
  real tacc_low, tacc_middle, tacc_high;
  real expected_tacc_low, expected_tacc_middle, expected_tacc_high, middle;
  real expected_toh_low, expected_toh_high;
  logic expected_given;
  logic held, released;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd_corner))
      vdd_corner = 1.8;
    if (!$value$plusargs("vdda=%f", vdda_corner))
      vdda_corner = vdd_corner;
    expected_given = $value$plusargs("tacc_low=%f", expected_tacc_low)
        && $value$plusargs("tacc_middle=%f", expected_tacc_middle)
        && $value$plusargs("tacc_high=%f", expected_tacc_high)
        && $value$plusargs("middle=%f", middle)
        && $value$plusargs("toh_low=%f", expected_toh_low)
        && $value$plusargs("toh_high=%f", expected_toh_high);
    check("expected_figures_given", expected_given);
    if (!expected_given)
      middle = (dut.VDD_LOW_V + dut.VDD_HIGH_V) / 2;
    VDD = vdd_corner;
    VDDA = vdda_corner;
    #20;
    wake();

    // access time at the corner's rails
    write(7'd126, 16'h0000);
    write(7'd127, 16'hFFFF);
    access_at(vdd_corner, vdda_corner, tacc_measured);
    check("read_back", DOUT === 16'hFFFF);
    check("access_time_measured", tacc_measured > 0.0);

    // access time and output hold at both ends of the supply range and in the middle
    access_at(dut.VDD_LOW_V, dut.VDD_LOW_V, tacc_low);
    check("tacc_low_end", expected_given && near(tacc_low, expected_tacc_low));
    hold_at(expected_toh_low, held, released);
    check("toh_low_end", expected_given && held && released);
    access_at(dut.VDD_HIGH_V, dut.VDD_HIGH_V, tacc_high);
    check("tacc_high_end", expected_given && near(tacc_high, expected_tacc_high));
    hold_at(expected_toh_high, held, released);
    check("toh_high_end", expected_given && held && released);
    access_at(middle, middle, tacc_middle);
    check("tacc_middle", expected_given && near(tacc_middle, expected_tacc_middle));
    check("tacc_falls_with_vdd", tacc_low > tacc_middle && tacc_middle > tacc_high);
    $display("model.tacc_low_ns = %0.4f", tacc_low);
    $display("model.tacc_middle_ns = %0.4f", tacc_middle);
    $display("model.tacc_high_ns = %0.4f", tacc_high);
    rails(vdd_corner, vdda_corner);

    // write and read of different words in one cycle
    write(7'd1, 16'h5555);
    cycle(1'b1, 7'd2, 16'hAAAA, 1'b1, 7'd1);
    check("write_read_same_cycle", DOUT === 16'h5555 && word(2) === 16'hAAAA);

    // old data until tOH, X until tACC
    read(7'd2);
    WEN = 1'b0;
    REN = 1'b1;
    RA = 7'd1;
    #3;
    CLK = 1'b1;
    #(dut.t_oh_ns - 0.05);
    check("old_data_until_toh", DOUT === 16'hAAAA);
    #0.1;
    check("x_after_toh", DOUT === UNKNOWN);
    #(tacc_measured - dut.t_oh_ns - 0.1);
    check("x_until_tacc", DOUT === UNKNOWN);
    #0.1;
    check("data_at_tacc", DOUT === 16'h5555);
    #(8.0 - tacc_measured - 0.05);
    CLK = 1'b0;
    #3;

    // same word on both ports: DOUT X, the write lands
    cycle(1'b1, 7'd3, 16'h1234, 1'b1, 7'd3);
    check("collision_dout_x", DOUT === UNKNOWN);
    check("collision_write_lands", word(3) === 16'h1234);

    // sleep: DOUT 0, READY low, data kept, DOUT 0 after wake until the first read
    read(7'd127);
    sleep();
    check("sleep_dout_zero", DOUT === 16'h0000 && READY === 1'b0);
    rails(1.62, 1.98);
    check("sleep_rails_apart", DOUT === 16'h0000);
    rails(vdd_corner, vdda_corner);
    wake();
    check("ready_after_wake", READY === 1'b1);
    check("dout_zero_after_wake", DOUT === 16'h0000);
    read(7'd127);
    check("retention", DOUT === 16'hFFFF && word(1) === 16'h5555);

    // accesses before READY and before tWK
    sleep();
    SLEEP = 1'b0;
    #2;
    cycle(1'b1, 7'd4, 16'h4444, 1'b1, 7'd1);
    check("before_ready_read", DOUT === UNKNOWN);
    check("before_ready_write", word(4) === UNKNOWN);
    sleep();
    SLEEP = 1'b0;
    #(15.0 - 3.0 - 0.5);
    cycle(1'b0, 7'd0, 16'h0000, 1'b1, 7'd1);
    check("before_twk_read", DOUT === UNKNOWN);
    read(7'd1);
    check("after_twk_read", DOUT === 16'h5555);

    // setup and hold
    write(7'd8, 16'h0808);
    write(7'd9, 16'h0909);
    WEN = 1'b1;
    WA = 7'd8;
    DIN = 16'h00FF;
    #(3.0 - dut.T_SU_NS / 2);
    WA = 7'd9;
    #(dut.T_SU_NS / 2);
    CLK = 1'b1;
    #8;
    CLK = 1'b0;
    #3;
    check("setup_address", word(8) === UNKNOWN && word(9) === UNKNOWN && word(127) === 16'hFFFF);
    WEN = 1'b1;
    WA = 7'd10;
    DIN = 16'h0000;
    #3;
    CLK = 1'b1;
    #(dut.T_H_NS / 2);
    DIN = 16'h0001;
    #(8.0 - dut.T_H_NS / 2);
    CLK = 1'b0;
    #3;
    check("hold_data", word(10) === 16'b0000_0000_0000_000x);
    WEN = 1'b0;
    REN = 1'b1;
    RA = 7'd127;
    #3;
    CLK = 1'b1;
    #(dut.T_H_NS / 2);
    RA = 7'd1;
    #(8.0 - dut.T_H_NS / 2);
    CLK = 1'b0;
    #3;
    check("hold_read_address", DOUT === UNKNOWN);

    // clock phases under their minimums
    write(7'd11, 16'h1111);
    read(7'd127);
    cycle(1'b1, 7'd11, 16'hEEEE, 1'b1, 7'd1, 7.0);
    check("short_high", DOUT === UNKNOWN && word(11) === UNKNOWN);
    write(7'd11, 16'h1111);
    read(7'd127);
    cycle(1'b1, 7'd11, 16'hEEEE, 1'b1, 7'd1, 8.0, 5.0);
    check("short_low", DOUT === UNKNOWN && word(11) === UNKNOWN);
    idle();

    // rails out of bounds while awake
    read(7'd127);
    rails(1.55, 1.55);
    check("vdd_low_dout", DOUT === UNKNOWN);
    cycle(1'b1, 7'd12, 16'hCCCC, 1'b0, 7'd0);
    check("vdd_low_write", word(12) === UNKNOWN);
    rails(vdd_corner, vdda_corner);
    read(7'd127);
    check("rails_back", DOUT === 16'hFFFF);
    rails(2.05, 2.05);
    check("vdd_high_dout", DOUT === UNKNOWN);
    rails(vdd_corner, vdda_corner);
    read(7'd127);
    rails(vdd_corner < 1.8 ? 1.62 : 1.98, vdd_corner < 1.8 ? 1.9 : 1.7);
    check("rails_apart_awake", DOUT === UNKNOWN);
    rails(vdd_corner, vdda_corner);

    // X and Z on the pins
    write(7'd5, 16'h0505);
    write(7'd6, 16'h0606);
    cycle(1'bx, 7'd5, 16'h0000, 1'b0, 7'd0);
    check("wen_x", word(5) === UNKNOWN && word(6) === 16'h0606);
    write(7'd4, 16'h0404);
    write(7'd5, 16'h0505);
    cycle(1'b1, 7'b000010x, 16'h0000, 1'b0, 7'd0);
    check("address_x", word(4) === UNKNOWN && word(5) === UNKNOWN && word(6) === 16'h0606);
    cycle(1'b1, 7'b00z0000, 16'h0000, 1'b0, 7'd0);
    check("address_z", word(16) === UNKNOWN && word(0) === UNKNOWN && word(6) === 16'h0606);
    read(7'd127);
    cycle(1'b0, 7'd0, 16'h0000, 1'bx, 7'd127);
    check("ren_x", DOUT === UNKNOWN);
    read(7'd127);
    write(7'd9, 16'h0909);
    WEN = 1'b1;
    WA = 7'd9;
    #1;
    SLEEP = 1'bx;
    #1;
    check("sleep_x", READY === 1'bx && DOUT === UNKNOWN && word(9) === UNKNOWN && word(6) === 16'h0606);
    SLEEP = 1'b1;
    WEN = 1'b0;
    #20;
    wake();
    read(7'd127);
    write(7'd9, 16'h0909);
    WEN = 1'b1;
    WA = 7'd9;
    #1;
    CLK = 1'bz;
    #1;
    check("clock_z", READY === 1'bx && DOUT === UNKNOWN && word(9) === UNKNOWN && word(6) === 16'h0606);
    CLK = 1'b0;
    WEN = 1'b0;
    #6;
    check("clock_back", READY === 1'b1);

    // retention: kept above V_RET, lost below it
    read(7'd127);
    sleep();
    rails(vdd_corner, dut.V_RET_V + 0.1);
    check("sleep_vdda_low_dout", DOUT === UNKNOWN);
    rails(vdd_corner, vdda_corner);
    wake();
    read(7'd127);
    check("retention_above_vret", DOUT === 16'hFFFF);
    sleep();
    rails(vdd_corner, dut.V_RET_V - 0.1);
    rails(vdd_corner, vdda_corner);
    wake();
    read(7'd127);
    check("retention_below_vret", DOUT === UNKNOWN && word(6) === UNKNOWN);

    // sleep entry: a quiet cycle keeps every word, and a write just before SLEEP rises,
    // with WEN still high or just dropped, spoils them all
    write(7'd20, 16'h2020);
    write(7'd21, 16'h2121);
    sleep();
    wake();
    read(7'd20);
    check("sleep_after_quiet_cycle", DOUT === 16'h2020 && word(21) === 16'h2121);
    write(7'd22, 16'h2222);
    #1;
    SLEEP = 1'b1;
    #20;
    check("sleep_with_write_enable_high", word(20) === UNKNOWN && word(21) === UNKNOWN && word(22) === UNKNOWN);
    wake();
    write(7'd20, 16'h2020);
    write(7'd21, 16'h2121);
    WEN = 1'b0;
    #1;
    SLEEP = 1'b1;
    #20;
    check("sleep_one_ns_after_write", word(20) === UNKNOWN && word(21) === UNKNOWN);
    wake();

    $display("model.tacc_ns = %0.4f", tacc_measured);
    $display("model.twake_ns = %0.4f", dut.twake_ns);
    $display("model.isleep_ua = %0.4f", dut.isleep_ua);
    $display("model.rule_failures = %0d", failures);
    $finish;
  end

endmodule
