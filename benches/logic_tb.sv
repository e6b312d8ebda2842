// ============================================================================
// logic_tb.sv              Self-checking bench of the mixer logic
// ============================================================================
// Reads the stimulus that gadmora/logic_bench.py writes. Lines:
//   T t1 t2               expected VMIX period and high time (ps)
//   S time va vb en vmix  a step at an absolute time (ps), with its expected VMIX
//   E periods highs       how many periods and high times the stimulus holds
// VMIX is sampled 1 ps after each step. Only edges while EN is high are loop
// edges, none that EN makes, and every change of EN restarts the measurement.
`timescale 1ps / 1ps

module logic_tb;

  logic VA, VB, EN;
  wire  VMIX;

  gadmora_mixer dut (.VA(VA), .VB(VB), .EN(EN), .VMIX(VMIX));

  string  path, kind;
  integer fd, code, failures, checks, periods, highs, want_periods, want_highs;
  longint t1, t2, at, last_rise, en_changed;
  logic   va, vb, en, expected, armed;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 20) $display("fail at %0d ps: %s", $time, what);
  endtask

  // loop edges: period and high time
  always @(posedge VMIX) begin
    if (EN !== 1'b1 || en_changed == $time) last_rise = -1;
    else begin
      if (last_rise >= 0) begin
        periods = periods + 1;
        if ($time - last_rise != t1)
          fail($sformatf("VMIX period %0d ps, expected %0d ps", $time - last_rise, t1));
      end
      last_rise = $time;
    end
  end

  always @(negedge VMIX) begin
    if (EN === 1'b1 && en_changed != $time && last_rise >= 0) begin
      highs = highs + 1;
      if ($time - last_rise != t2)
        fail($sformatf("VMIX high for %0d ps, expected %0d ps", $time - last_rise, t2));
    end
  end

  // unknown output once the first reset step is checked
  always @(VMIX) begin
    if (armed && $isunknown(VMIX)) fail($sformatf("VMIX went %b", VMIX));
  end

  initial begin
    failures = 0; checks = 0; periods = 0; highs = 0; armed = 0;
    want_periods = -1; want_highs = -1;
    t1 = 0; t2 = 0; last_rise = -1; en_changed = -1;
    if (!$value$plusargs("stimulus=%s", path)) begin
      $display("logic_tb: no +stimulus=FILE");
      $finish;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("logic_tb: cannot open %s", path);
      $finish;
    end
    forever begin
      code = $fscanf(fd, "%s", kind);
      if (code != 1) break;
      if (kind == "T") begin
        code = $fscanf(fd, "%d %d", t1, t2);
        last_rise = -1;
      end else if (kind == "S") begin
        code = $fscanf(fd, "%d %b %b %b %b", at, va, vb, en, expected);
        if (code != 5 || at <= $time) begin
          $display("logic_tb: bad step line near %0d ps", at);
          $finish;
        end
        #(at - $time);
        if (en !== EN) begin
          en_changed = $time;
          last_rise = -1;
        end
        VA = va; VB = vb; EN = en;
        #1;
        checks = checks + 1;
        if (VMIX !== expected)
          fail($sformatf("VMIX %b with VA %b, VB %b, EN %b, expected %b", VMIX, VA, VB, EN, expected));
        armed = 1;
      end else if (kind == "E") begin
        code = $fscanf(fd, "%d %d", want_periods, want_highs);
      end else begin
        $display("logic_tb: unknown line %s", kind);
        $finish;
      end
    end
    $fclose(fd);
    if (periods != want_periods) fail($sformatf("%0d periods measured, expected %0d", periods, want_periods));
    if (highs != want_highs) fail($sformatf("%0d high times measured, expected %0d", highs, want_highs));
    $display("summary failures %0d checks %0d periods %0d highs %0d", failures, checks, periods, highs);
    $finish;
  end

endmodule
