`timescale 1ns/1ps

// Timed real-number model of the orolinestore macro, for a chip's simulations.
// Both ports sample on the rising CLK edge, a write lands at that edge, and a read keeps
// the old DOUT until tOH, then drives X until tACC. Each timing figure comes from block runs
// of the corner at both ends of the supply range (orolinestore_params.svh) and is taken on
// the straight line between them at the VDD and VDDA pins. Anything the macro does not
// guarantee (bad rails, short clock phases, early or colliding accesses, setup and hold
// misses, sleep without a quiet cycle, X or Z on a control pin) drives X onto DOUT and onto
// every word it could reach.
module orolinestore (
  input  logic        CLK,
  input  logic        WEN,
  input  logic [6:0]  WA,
  input  logic [15:0] DIN,
  input  logic        REN,
  input  logic [6:0]  RA,
  output logic [15:0] DOUT,
  output logic        READY,
  input  logic        SLEEP,
  input  real         VDD,
  input  real         VDDA
);

  `include "orolinestore_params.svh"

  // operating conditions of the datasheet
  localparam real VDD_MIN_V = 1.62;
  localparam real VDD_MAX_V = 1.98;
  localparam real RAIL_SKEW_MAX_V = 0.2;
  localparam real T_CKH_MIN_NS = 8.0;
  localparam real T_CKL_MIN_NS = 6.0;
  localparam real T_WK_NS = 15.0;
  localparam real T_SU_NS = 0.25;
  localparam real T_H_NS = 0.2;
  localparam real T_QUIET_NS = T_CKH_MIN_NS + T_CKL_MIN_NS;

  localparam int WORDS = 128;
  localparam int BITS = 16;
  localparam realtime NEVER = -1.0e9;

  // word w, bit b is array[BITS * w + b]; one packed vector, so a bench can force a bit
  logic [WORDS*BITS-1:0] array = {WORDS*BITS{1'bx}};

  // the model's equations
  function automatic real between(input real low, input real high, input real supply);
    return low + (high - low) * (supply - VDD_LOW_V) / (VDD_HIGH_V - VDD_LOW_V);
  endfunction

  // the array's own figures follow VDDA, the periphery's VDD
  function automatic real t_ck_wl(input real vdd);
    return between(T_CK_WL_LOW_NS, T_CK_WL_HIGH_NS, vdd);
  endfunction

  function automatic real c_rbl(input real vdda);
    return between(C_RBL_LOW_FF, C_RBL_HIGH_FF, vdda);
  endfunction

  function automatic real v_m(input real vdd);
    return between(V_M_LOW_V, V_M_HIGH_V, vdd);
  endfunction

  function automatic real i_read(input real vdda);
    return between(I_READ_LOW_UA, I_READ_HIGH_UA, vdda);
  endfunction

  function automatic real i_keep(input real vdd);
    return between(I_KEEP_LOW_UA, I_KEEP_HIGH_UA, vdd);
  endfunction

  function automatic real t_so(input real vdd);
    return between(T_SO_DOUT_LOW_NS, T_SO_DOUT_HIGH_NS, vdd);
  endfunction

  // fF times V over uA is ns
  function automatic real access_time(input real vdd, input real vdda);
    if (i_read(vdda) <= i_keep(vdd))
      return 1.0e6;
    return t_ck_wl(vdd) + c_rbl(vdda) * (vdd - v_m(vdd)) / (i_read(vdda) - i_keep(vdd)) + t_so(vdd);
  endfunction

  function automatic real output_hold(input real vdd);
    return between(T_OH_LOW_NS, T_OH_HIGH_NS, vdd);
  endfunction

  function automatic real ready_time(input real vdd);
    return between(T_READY_LOW_NS, T_READY_HIGH_NS, vdd);
  endfunction

  // figures at the present rails, for a testbench to read
  real tacc_ns;
  real twake_ns;
  real t_oh_ns;
  real isleep_ua = 16 * I_COLUMN_UA + I_PERIPHERY_UA;

  initial
    if (T_READY_LOW_NS > T_WK_NS || T_READY_HIGH_NS > T_WK_NS)
      $display("orolinestore: READY rises %0.2f ns after SLEEP falls, later than tWK",
               T_READY_LOW_NS > T_READY_HIGH_NS ? T_READY_LOW_NS : T_READY_HIGH_NS);

  // state
  logic    asleep = 1'bx;
  logic    ready_state = 1'b0;
  logic    clock_known = 1'b0;
  logic    clock_last = 1'bx;
  realtime t_rise = NEVER;
  realtime t_fall = NEVER;
  realtime t_wake = NEVER;
  realtime t_ready = -NEVER;
  int unsigned ready_token = 0;
  int unsigned ready_fire = 0;

  // the access of the current cycle, as sampled at its edge
  logic        cycle_access = 1'b0;
  logic        cycle_write = 1'b0;
  logic        cycle_read = 1'b0;
  logic        cycle_wen;
  logic [6:0]  cycle_wa;
  logic [15:0] cycle_din;
  logic [6:0]  cycle_ra;
  logic        read_spoiled = 1'b1;
  logic        edge_wen;
  logic        edge_ren;
  logic [6:0]  edge_wa;
  logic [6:0]  edge_ra;
  logic [15:0] edge_din;
  int unsigned token = 0;
  real         read_delay_ns;
  int unsigned hold_fire = 0;
  int unsigned access_fire = 0;

  // last change of each input bit
  realtime t_wen = NEVER;
  realtime t_ren = NEVER;
  realtime t_wa [7];
  realtime t_ra [7];
  realtime t_din [BITS];
  logic [6:0]  wa_last = 'x;
  logic [6:0]  ra_last = 'x;
  logic [15:0] din_last = 'x;

  initial begin
    for (int i = 0; i < 7; i++) begin
      t_wa[i] = NEVER;
      t_ra[i] = NEVER;
    end
    for (int i = 0; i < BITS; i++)
      t_din[i] = NEVER;
    DOUT = {BITS{1'bx}};
  end

  assign READY = (clock_known && asleep !== 1'bx) ? ready_state : 1'bx;

  function automatic logic rails_good();
    logic in_range;
    in_range = VDD >= VDD_MIN_V && VDD <= VDD_MAX_V && VDDA >= VDD_MIN_V && VDDA <= VDD_MAX_V;
    if (asleep === 1'b1)
      return in_range;
    return in_range && VDD - VDDA <= RAIL_SKEW_MAX_V && VDDA - VDD <= RAIL_SKEW_MAX_V;
  endfunction

  function automatic logic late(input realtime changed);
    return $realtime - changed < T_SU_NS;
  endfunction

  // A write whose enable or address is not known spoils every word it could reach.
  task automatic write_word(input logic enable, input logic [6:0] address, input logic [15:0] data);
    logic reach;
    if (enable === 1'b0)
      return;
    if (enable === 1'b1 && ^address !== 1'bx) begin
      array[BITS * address +: BITS] = data;
      return;
    end
    for (int word = 0; word < WORDS; word++) begin
      reach = 1'b1;
      for (int i = 0; i < 7; i++)
        if ((address[i] === 1'b0 || address[i] === 1'b1) && address[i] !== word[i])
          reach = 1'b0;
      if (reach)
        array[BITS * word +: BITS] = {BITS{1'bx}};
    end
  endtask

  task automatic spoil_write();
    if (cycle_write)
      write_word(cycle_wen, cycle_wa, {BITS{1'bx}});
  endtask

  task automatic spoil_read();
    token++;
    read_spoiled = 1'b1;
    DOUT = {BITS{1'bx}};
  endtask

  // one access at a rising edge
  task automatic start_access(input logic edge_known);
    logic good;

    edge_wen = WEN;
    edge_ren = REN;
    edge_wa = WA;
    edge_ra = RA;
    edge_din = DIN;

    cycle_wen = late(t_wen) ? 1'bx : WEN;
    for (int i = 0; i < 7; i++)
      cycle_wa[i] = late(t_wa[i]) ? 1'bx : WA[i];
    for (int i = 0; i < 7; i++)
      cycle_ra[i] = late(t_ra[i]) ? 1'bx : RA[i];
    for (int i = 0; i < BITS; i++)
      cycle_din[i] = late(t_din[i]) ? 1'bx : DIN[i];

    // too early after wake or READY, after a short low phase, on bad rails
    good = edge_known && rails_good() && ready_state === 1'b1
        && $realtime - t_wake >= T_WK_NS && $realtime - t_ready >= T_SU_NS
        && $realtime - t_fall >= T_CKL_MIN_NS;
    if (!good)
      cycle_din = {BITS{1'bx}};

    cycle_access = 1'b1;
    cycle_write = cycle_wen !== 1'b0;
    cycle_read = (late(t_ren) ? 1'bx : REN) !== 1'b0;
    read_spoiled = !good || REN !== 1'b1 || late(t_ren) || ^cycle_ra === 1'bx;

    // same word on both ports
    if (cycle_write && cycle_read) begin
      logic apart;
      apart = 1'b0;
      for (int i = 0; i < 7; i++)
        if ((cycle_wa[i] === 1'b0 && cycle_ra[i] === 1'b1) || (cycle_wa[i] === 1'b1 && cycle_ra[i] === 1'b0))
          apart = 1'b1;
      if (!apart)
        read_spoiled = 1'b1;
    end

    write_word(cycle_wen, cycle_wa, cycle_din);

    if (cycle_read) begin
      token++;
      read_delay_ns = access_time(VDD, VDDA);
      hold_fire <= #(output_hold(VDD)) token;
      access_fire <= #(read_delay_ns) token;
    end
  endtask

  always @(hold_fire)
    if (hold_fire == token)
      DOUT = {BITS{1'bx}};

  always @(access_fire)
    if (access_fire == token)
      DOUT = (read_spoiled || !rails_good()) ? {BITS{1'bx}} : array[BITS * cycle_ra +: BITS];

  // An input that moves within tH of the edge may have been caught either way, so the
  // access is redone with that input unknown.
  task automatic hold_check();
    logic        wen;
    logic [6:0]  wa;
    logic [15:0] din;
    if (!cycle_access || CLK !== 1'b1 || $realtime - t_rise >= T_H_NS)
      return;
    if (WEN !== edge_wen || WA !== edge_wa || DIN !== edge_din) begin
      wen = (WEN === edge_wen) ? cycle_wen : 1'bx;
      wa = cycle_wa;
      din = cycle_din;
      for (int i = 0; i < 7; i++)
        if (WA[i] !== edge_wa[i])
          wa[i] = 1'bx;
      for (int i = 0; i < BITS; i++)
        if (DIN[i] !== edge_din[i])
          din[i] = 1'bx;
      write_word(wen, wa, din);
    end
    if ((REN !== edge_ren || RA !== edge_ra) && (cycle_read || REN !== 1'b0))
      spoil_read();
  endtask

  always @(WEN) begin
    t_wen = $realtime;
    hold_check();
  end

  always @(REN) begin
    t_ren = $realtime;
    hold_check();
  end

  always @(WA) begin
    for (int i = 0; i < 7; i++)
      if (WA[i] !== wa_last[i])
        t_wa[i] = $realtime;
    wa_last = WA;
    hold_check();
  end

  always @(RA) begin
    for (int i = 0; i < 7; i++)
      if (RA[i] !== ra_last[i])
        t_ra[i] = $realtime;
    ra_last = RA;
    hold_check();
  end

  always @(DIN) begin
    for (int i = 0; i < BITS; i++)
      if (DIN[i] !== din_last[i])
        t_din[i] = $realtime;
    din_last = DIN;
    hold_check();
  end

  // SLEEP or CLK unknown: READY (through its assign), DOUT and every word that the write
  // port could reach go X
  task automatic control_unknown();
    spoil_read();
    if (WEN !== 1'b0)
      write_word(1'bx, WA, {BITS{1'bx}});
    spoil_write();
  endtask

  // clock
  task automatic clock_event();
    logic was_known;
    was_known = clock_known;
    if (CLK !== 1'b0 && CLK !== 1'b1) begin
      clock_known = 1'b0;
      control_unknown();
    end else if (CLK === 1'b1) begin
      clock_known = 1'b1;
      t_rise = $realtime;
      if (asleep === 1'b0)
        start_access(was_known && clock_last === 1'b0);
    end else begin
      clock_known = 1'b1;
      // high phase too short: the write and the read may be cut off
      if (cycle_access && $realtime - t_rise < T_CKH_MIN_NS) begin
        spoil_write();
        if (cycle_read)
          spoil_read();
      end
      // the output latch closes before a late read arrives
      if (cycle_read && !read_spoiled && access_fire != token)
        spoil_read();
      t_fall = $realtime;
      cycle_access = 1'b0;
      cycle_write = 1'b0;
      cycle_read = 1'b0;
    end
    clock_last = CLK;
  endtask

  initial forever begin
    clock_event();
    @(CLK);
  end

  // Sleep entry needs a quiet cycle: CLK low, and WEN and REN low for the shortest cycle
  // before SLEEP rises. Without one, the clamps and the VDDP discharge can meet an access or
  // a wordline on its way up, so no word is kept.
  function automatic logic quiet();
    return CLK === 1'b0 && WEN === 1'b0 && REN === 1'b0
        && $realtime - t_wen >= T_QUIET_NS && $realtime - t_ren >= T_QUIET_NS;
  endfunction

  // sleep and wake
  task automatic sleep_event();
    if (SLEEP === 1'b1) begin
      if (asleep === 1'b0 && !quiet())
        array = {WORDS*BITS{1'bx}};
      asleep = 1'b1;
      ready_state = 1'b0;
      ready_token++;
      cycle_access = 1'b0;
      cycle_write = 1'b0;
      cycle_read = 1'b0;
      token++;
      DOUT = rails_good() ? {BITS{1'b0}} : {BITS{1'bx}};
    end else if (SLEEP === 1'b0) begin
      if (asleep !== 1'b0) begin
        asleep = 1'b0;
        ready_state = 1'b0;
        t_wake = $realtime;
        ready_token++;
        ready_fire <= #(ready_time(VDD)) ready_token;
        if (!rails_good())
          spoil_read();
      end
    end else begin
      asleep = 1'bx;
      ready_state = 1'b0;
      ready_token++;
      control_unknown();
    end
  endtask

  initial forever begin
    sleep_event();
    @(SLEEP);
  end

  always @(ready_fire)
    if (ready_fire == ready_token && asleep === 1'b0) begin
      ready_state = 1'b1;
      t_ready = $realtime;
    end

  // rails: DOUT is X while they are out of bounds, and the array is lost below V_RET
  task automatic rail_event();
    tacc_ns = access_time(VDD, VDDA);
    twake_ns = T_WK_NS + tacc_ns;
    t_oh_ns = output_hold(VDD);
    if (VDDA < V_RET_V)
      array = {WORDS*BITS{1'bx}};
    if (!rails_good()) begin
      spoil_read();
      if (CLK === 1'b1)
        spoil_write();
    end else if (asleep === 1'b1)
      DOUT = {BITS{1'b0}};
  endtask

  initial forever begin
    rail_event();
    @(VDD or VDDA);
  end

endmodule
