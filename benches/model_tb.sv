`timescale 1ns / 1ps

// Drives the macro model from a table of input currents and records every change of its outputs.
module model_tb;

  real iin[0:7];
  real iin0 = 0.0, iin1 = 0.0, iin2 = 0.0, iin3 = 0.0, iin4 = 0.0, iin5 = 0.0, iin6 = 0.0, iin7 = 0.0;
  logic win0, win1, win2, win3, win4, win5, win6, win7, win_floor;
  logic lta = 1'b0;
  logic [8:0] word, last_word;

  localparam int MAX_ROWS = 4096;
  real row_time[0:MAX_ROWS-1];
  real row_current[0:MAX_ROWS-1][0:7];
  int rows = 0;

  string stimulus_path, record_path;
  int stop_ns, record;

  wta_model dut (
      .iin0(iin0), .iin1(iin1), .iin2(iin2), .iin3(iin3),
      .iin4(iin4), .iin5(iin5), .iin6(iin6), .iin7(iin7),
      .lta(lta), .clear(1'b0),
      .win0(win0), .win1(win1), .win2(win2), .win3(win3),
      .win4(win4), .win5(win5), .win6(win6), .win7(win7),
      .win_floor(win_floor)
  );

  assign word = {win_floor, win7, win6, win5, win4, win3, win2, win1, win0};

  // STIMULUS TABLE
  // Lines of time in ns and the eight input currents in A, straight lines between rows.
  task automatic read_stimulus();
    string line;
    int fd, count;
    real time_ns, current[0:7];
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "model_tb: no +stimulus=PATH");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_tb: no +record=PATH");
    if (!$value$plusargs("stop_ns=%d", stop_ns)) $fatal(1, "model_tb: no +stop_ns=N");
    fd = $fopen(stimulus_path, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", stimulus_path);
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      if (count > 0 && line.substr(0, 0) != "#") begin
        count = $sscanf(line, "%f %f %f %f %f %f %f %f %f", time_ns, current[0], current[1], current[2],
                        current[3], current[4], current[5], current[6], current[7]);
        if (count == 9) begin
          if (rows == MAX_ROWS) $fatal(1, "model_tb: more than %0d rows in %s", MAX_ROWS, stimulus_path);
          if (rows > 0 && time_ns < row_time[rows-1])
            $fatal(1, "model_tb: time runs backwards in %s", stimulus_path);
          row_time[rows] = time_ns;
          for (int i = 0; i < 8; i++) row_current[rows][i] = current[i];
          rows++;
        end else if (count > 0) begin
          $fatal(1, "model_tb: %s: cannot read '%s'", stimulus_path, line);
        end
      end
    end
    $fclose(fd);
    if (rows == 0) $fatal(1, "model_tb: no rows in %s", stimulus_path);
  endtask

  task automatic apply(input real now);
    int row;
    real fraction;
    row = 0;
    while (row + 1 < rows && row_time[row+1] <= now) row++;
    for (int i = 0; i < 8; i++) begin
      if (row + 1 < rows && now > row_time[row]) begin
        fraction = (now - row_time[row]) / (row_time[row+1] - row_time[row]);
        iin[i] = row_current[row][i] + fraction * (row_current[row+1][i] - row_current[row][i]);
      end else begin
        iin[i] = row_current[row][i];
      end
    end
    iin0 = iin[0];
    iin1 = iin[1];
    iin2 = iin[2];
    iin3 = iin[3];
    iin4 = iin[4];
    iin5 = iin[5];
    iin6 = iin[6];
    iin7 = iin[7];
  endtask

  task automatic write_word();
    $fwrite(record, "%0d", $rtoi($realtime));
    for (int i = 0; i < 9; i++) $fwrite(record, " %0d", word[i]);
    $fwrite(record, "\n");
  endtask

  // +lta=1 runs the loser-take-all mode from power-up
  initial begin
    int mode;
    if ($value$plusargs("lta=%d", mode)) lta = mode != 0;
    read_stimulus();
    apply(0.0);
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "model_tb: cannot write %s", record_path);
    $fwrite(record, "time_ns win0 win1 win2 win3 win4 win5 win6 win7 win_floor\n");
    // Inputs change half a step before the model's steps at whole ns, and the outputs are read half a
    // step after them.
    #0.5;
    if ($isunknown(word)) $fatal(1, "model_tb: unknown output after power-up");
    write_word();
    last_word = word;
    for (int now = 1; now <= stop_ns; now++) begin
      apply(now);
      #1;
      if ($isunknown(word)) $fatal(1, "model_tb: unknown output at %0d ns", now);
      if (word != last_word) write_word();
      last_word = word;
    end
    $fclose(record);
    $finish;
  end

endmodule
