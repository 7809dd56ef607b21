`timescale 1ns/1ps

// March C- controller around the macro's model, one case a run (+case=NAME)
module selftest_tb;

  localparam real PERIOD = 20.0;
  localparam real CLOCK_TO_Q = 0.5;
  localparam int  RUN_LIMIT = 6000;

  typedef enum {RESET, CLEAN, STUCK0, STUCK1, COUPLE_40_41, COUPLE_41_40, COUPLE_0_127,
                COUPLE_127_0, EARLY_START, VDD_LOW, VDDA_HIGH, X_ADDRESS, X_SLEEP, X_CLOCK,
                X_READ_ENABLE} case_t;

  // stuck bits forced into the model's array
  localparam int STUCK0_ADDR = 77, STUCK0_BIT = 9;
  localparam int STUCK1_ADDR = 3,  STUCK1_BIT = 14;

  // A write to the aggressor word copies its bit into the same bit of the victim word
  // this long after the edge. That is later than tACC, so a read of the victim in the same
  // cycle would still return the old value.
  localparam real COUPLING_DELAY = 5.0;

  // reset edge, and the start of the unknown count on the controller
  localparam real RESET_EDGE = 0.05;
  localparam real WATCH_START = 0.1;

  string name;
  case_t test;
  int    cycles;
  bit    correct;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // rst_n starts at X, so the edge to 0 is the one an asynchronous reset must take
  logic rst_n;
  initial #(RESET_EDGE) rst_n = 1'b0;

  logic start = 1'b0;
  logic sleep_request = 1'b1;
  real  vdd = 1.8;
  real  vdda = 1.8;

  logic        done, fail, ready_lost;
  logic [6:0]  fail_addr;
  logic [3:0]  fail_bit;
  logic        wen, ren, ready;
  logic [6:0]  wa, ra;
  logic [15:0] din, dout;

  mbist controller (
    .clk, .rst_n, .start, .done, .fail, .ready_lost, .fail_addr, .fail_bit,
    .WEN(wen), .WA(wa), .DIN(din), .REN(ren), .RA(ra), .DOUT(dout), .READY(ready)
  );

  // the chip's sleep register
  logic sleep_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sleep_q <= 1'b1;
    else        sleep_q <= sleep_request;

  // Registers reach the macro a clock-to-q after the edge, as on the chip. The nets
  // are where the cases force X.
  wire        clk_pin = clk;
  wire        sleep_pin;
  wire        wen_pin, ren_pin;
  wire [6:0]  wa_pin, ra_pin;
  wire [15:0] din_pin;
  assign #(CLOCK_TO_Q) sleep_pin = sleep_q;
  assign #(CLOCK_TO_Q) wen_pin = wen;
  assign #(CLOCK_TO_Q) ren_pin = ren;
  assign #(CLOCK_TO_Q) wa_pin = wa;
  assign #(CLOCK_TO_Q) ra_pin = ra;
  assign #(CLOCK_TO_Q) din_pin = din;

  orolinestore dut (
    .CLK(clk_pin), .WEN(wen_pin), .WA(wa_pin), .DIN(din_pin), .REN(ren_pin), .RA(ra_pin),
    .DOUT(dout), .READY(ready), .SLEEP(sleep_pin), .VDD(vdd), .VDDA(vdda)
  );

  // A clean run reads and writes each word once in each of five elements of each pass,
  // and never uses both ports in one cycle.
  localparam int RUN_READS = 1280, RUN_WRITES = 1280, RUN_SHARED = 0;

  // accesses as the macro sees them
  int early_accesses = 0;
  int reads = 0, writes = 0, shared = 0;
  always @(posedge clk_pin) begin
    if ((wen_pin === 1'b1 || ren_pin === 1'b1) && ready !== 1'b1)
      early_accesses++;
    if (wen_pin === 1'b1) writes++;
    if (ren_pin === 1'b1) reads++;
    if (wen_pin === 1'b1 && ren_pin === 1'b1) shared++;
  end

  // SLEEP falling to the first edge at which the macro takes an access
  realtime sleep_fell = -1.0, first_access = -1.0;
  always @(sleep_pin)
    if (sleep_pin === 1'b0 && sleep_fell < 0.0)
      sleep_fell = $realtime;
  always @(posedge clk_pin)
    if (sleep_fell >= 0.0 && first_access < 0.0 && (wen_pin === 1'b1 || ren_pin === 1'b1))
      first_access = $realtime;

  // neighbour coupling
  int   aggressor = -1, victim = -1, coupled_bit = 0;
  logic coupled_value;
  logic [128*16-1:0] coupled_array;

  // Icarus forces only a constant bit select, so the whole array is forced and released,
  // which leaves it holding the new value until the model's next write.
  always @(posedge clk_pin)
    if (aggressor >= 0 && wen_pin === 1'b1 && wa_pin === 7'(aggressor)) begin
      coupled_value = din_pin[coupled_bit];
      #(COUPLING_DELAY);
      coupled_array = dut.array;
      coupled_array[16 * victim + coupled_bit] = coupled_value;
      force dut.array = coupled_array;
      release dut.array;
    end

  // Unknown bits are counted at every change: on the controller's outputs from
  // WATCH_START, and on the model's once its SLEEP and CLK are known and it has taken them
  // (#0). DOUT may be X from a read's edge until its data arrives, which must be before the
  // next edge.
  logic [45:0] controller_outputs;
  logic [16:0] model_outputs;
  assign controller_outputs = {done, fail, ready_lost, fail_addr, fail_bit, wen, wa, din, ren, ra};
  assign model_outputs = {ready, dout};

  bit watch_controller = 1'b0;
  bit watch_model = 1'b0;
  bit read_in_flight = 1'b0;
  int unknown_peak = 0;

  function automatic int unknowns(input logic [63:0] bits, input int width);
    unknowns = 0;
    for (int i = 0; i < width; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
        unknowns++;
  endfunction

  task automatic count_unknowns();
    int count;
    count = 0;
    if (watch_controller)
      count += unknowns(64'(controller_outputs), 46);
    if (watch_model)
      count += read_in_flight ? unknowns(64'(ready), 1) : unknowns(64'(model_outputs), 17);
    if (count > unknown_peak)
      unknown_peak = count;
  endtask

  // only the reset and clean runs are counted
  function automatic bit counted();
    return test == RESET || test == CLEAN;
  endfunction

  initial begin
    #(WATCH_START) watch_controller = counted();
    count_unknowns();
  end

  initial begin
    wait (sleep_pin !== 1'bx && sleep_pin !== 1'bz && clk_pin !== 1'bx && clk_pin !== 1'bz);
    #0 watch_model = counted();
    count_unknowns();
  end

  always @(controller_outputs or model_outputs)
    count_unknowns();

  always @(dout)
    if (unknowns(64'(dout), 16) == 0)
      read_in_flight = 1'b0;

  always @(posedge clk_pin) begin
    read_in_flight = 1'b0;
    count_unknowns();
    read_in_flight = ren_pin !== 1'b0;
  end

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wake();
    @(negedge clk) sleep_request = 1'b0;
    wait (ready === 1'b1);
  endtask

  // fault injection, a number of cycles into the run
  task automatic inject(input case_t test);
    repeat (300) @(posedge clk);
    #2;

    // The macro's pins carry a read or a write in each cycle, never both. x_address must
    // meet a write and x_read_enable a read. x_clock must fall in the low phase after a
    // read, before the controller compares it, which is the cycle that carries the write.
    case (test)
      X_ADDRESS, X_CLOCK:
        while (wen_pin !== 1'b1) begin @(posedge clk); #2; end
      X_READ_ENABLE:
        while (ren_pin !== 1'b1) begin @(posedge clk); #2; end
      default: ;
    endcase

    case (test)
      VDD_LOW:       begin vdd = 1.55; vdda = 1.65; end
      VDDA_HIGH:     begin vdd = 1.9;  vdda = 2.05; end
      X_ADDRESS:     force wa_pin[2] = 1'bx;
      X_SLEEP:       force sleep_pin = 1'bx;
      X_READ_ENABLE: force ren_pin = 1'bx;
      X_CLOCK:       begin #10 force clk_pin = 1'bx; #2 release clk_pin; end
      default:       ;
    endcase
    @(posedge clk);
    #2;
    case (test)
      VDD_LOW, VDDA_HIGH: begin vdd = 1.8; vdda = 1.8; end
      X_ADDRESS:     release wa_pin[2];
      X_SLEEP:       release sleep_pin;
      X_READ_ENABLE: release ren_pin;
      default:       ;
    endcase
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name))
      name = "clean";
    if      (name == "reset")         test = RESET;
    else if (name == "clean")         test = CLEAN;
    else if (name == "stuck0")        test = STUCK0;
    else if (name == "stuck1")        test = STUCK1;
    else if (name == "couple_40_41")  test = COUPLE_40_41;
    else if (name == "couple_41_40")  test = COUPLE_41_40;
    else if (name == "couple_0_127")  test = COUPLE_0_127;
    else if (name == "couple_127_0")  test = COUPLE_127_0;
    else if (name == "early_start")   test = EARLY_START;
    else if (name == "vdd_low")       test = VDD_LOW;
    else if (name == "vdda_high")     test = VDDA_HIGH;
    else if (name == "x_address")     test = X_ADDRESS;
    else if (name == "x_sleep")       test = X_SLEEP;
    else if (name == "x_clock")       test = X_CLOCK;
    else if (name == "x_read_enable") test = X_READ_ENABLE;
    else begin
      $display("no case %s", name);
      $finish;
    end

    if (test == STUCK0) force dut.array[16 * STUCK0_ADDR + STUCK0_BIT] = 1'b0;
    if (test == STUCK1) force dut.array[16 * STUCK1_ADDR + STUCK1_BIT] = 1'b1;

    // aggressor and victim
    case (test)
      COUPLE_40_41: begin aggressor = 40;  victim = 41;  coupled_bit = 6;  end
      COUPLE_41_40: begin aggressor = 41;  victim = 40;  coupled_bit = 6;  end
      COUPLE_0_127: begin aggressor = 0;   victim = 127; coupled_bit = 11; end
      COUPLE_127_0: begin aggressor = 127; victim = 0;   coupled_bit = 11; end
      default:      ;
    endcase

    // two cycles of reset with the macro asleep
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    if (test == RESET) begin
      repeat (20) @(posedge clk);
      #1;
      $display("reset: unknown output bits = %0d", unknown_peak);
      $finish;
    end

    // a start while asleep must wait for READY
    if (test == EARLY_START) begin
      pulse_start();
      repeat (20) @(posedge clk);
      if (done !== 1'b0 || early_accesses != 0)
        $display("controller did not wait: done %b, %0d accesses", done, early_accesses);
      wake();
    end else begin
      wake();
      repeat (2) @(posedge clk);
      pulse_start();
    end

    cycles = 0;
    fork
      inject(test);
      while (done !== 1'b1 && cycles < RUN_LIMIT) begin
        @(posedge clk);
        cycles++;
      end
    join_any
    wait (done === 1'b1 || cycles >= RUN_LIMIT);
    #1;

    $display("%s: done %b, fail %b, ready_lost %b, address %0d, bit %0d, %0d cycles from start",
             name, done, fail, ready_lost, fail_addr, fail_bit, cycles);
    $display("%s: %0d reads, %0d writes, %0d cycles with both", name, reads, writes, shared);
    if (test == EARLY_START)
      $display("%s: SLEEP falling to the first access = %0.1f ns", name, first_access - sleep_fell);
    if (test == CLEAN)
      $display("clean: unknown output bits = %0d", unknown_peak);

    case (test)
      CLEAN, EARLY_START:
        correct = done === 1'b1 && fail === 1'b0 && early_accesses == 0
               && reads == RUN_READS && writes == RUN_WRITES && shared == RUN_SHARED;
      STUCK0:
        correct = done === 1'b1 && fail === 1'b1 && ready_lost === 1'b0
               && fail_addr == STUCK0_ADDR && fail_bit == STUCK0_BIT;
      STUCK1:
        correct = done === 1'b1 && fail === 1'b1 && ready_lost === 1'b0
               && fail_addr == STUCK1_ADDR && fail_bit == STUCK1_BIT;
      COUPLE_40_41, COUPLE_41_40, COUPLE_0_127, COUPLE_127_0:
        correct = done === 1'b1 && fail === 1'b1 && ready_lost === 1'b0
               && fail_addr == victim && fail_bit == coupled_bit;
      X_SLEEP:
        correct = done === 1'b1 && fail === 1'b1 && ready_lost === 1'b1;
      default:
        correct = done === 1'b1 && fail === 1'b1 && ready_lost === 1'b0;
    endcase

    if (correct)
      $display("verdict %s as_expected", name);
    else
      $display("verdict %s wrong", name);
    $finish;
  end

endmodule
