`timescale 1ns/1ps

// March C- controller around the macro's model, one case a run (+case=NAME)
module selftest_tb;

  localparam real PERIOD = 20.0;
  localparam real CLOCK_TO_Q = 0.5;
  localparam int  RUN_LIMIT = 4000;

  typedef enum {RESET, CLEAN, STUCK0, STUCK1, EARLY_START, VDD_LOW, VDDA_HIGH,
                X_ADDRESS, X_SLEEP, X_CLOCK, X_READ_ENABLE} case_t;

  // stuck bits forced into the model's array
  localparam int STUCK0_ADDR = 77, STUCK0_BIT = 9;
  localparam int STUCK1_ADDR = 3,  STUCK1_BIT = 14;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic rst_n = 1'b0;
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

  // A clean run makes 128 reads and 128 writes in each of five elements of each pass.
  // Both ports work in the same cycle 512 times a pass: all of M1, M2 and M4, M3 but for
  // its first read (after the bubble), and the first read of M5 (with M4's last write).
  localparam int RUN_READS = 1280, RUN_WRITES = 1280, RUN_SHARED = 1024;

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

  function automatic int unknown_bits();
    logic [63:0] outputs;
    outputs = {done, fail, ready_lost, fail_addr, fail_bit, wen, wa, din, ren, ra, dout, ready};
    unknown_bits = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_bits++;
  endfunction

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

  string name;
  case_t test;
  int    cycles;
  bit    correct;

  initial begin
    if (!$value$plusargs("case=%s", name))
      name = "clean";
    if      (name == "reset")         test = RESET;
    else if (name == "clean")         test = CLEAN;
    else if (name == "stuck0")        test = STUCK0;
    else if (name == "stuck1")        test = STUCK1;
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

    // reset with the macro asleep
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    if (test == RESET) begin
      $display("unknown outputs after reset = %0d", unknown_bits());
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
