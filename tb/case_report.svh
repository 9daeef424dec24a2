// Case bookkeeping shared by the testbenches; the including module declares failures.
  string case_name, case_notes;
  int case_checks = 0, case_failures = 0;

  task automatic begin_case(input string name);
    case_name = name;
    case_notes = "";
    case_checks = 0;
    case_failures = 0;
  endtask

  task automatic verify(input bit ok, input string what);
    case_checks++;
    if (!ok) begin
      case_failures++;
      case_notes = case_notes == "" ? what : {case_notes, ", ", what};
    end
  endtask

  task automatic end_case(input string detail);
    if (case_checks > 0 && case_failures == 0) begin
      $display("PASS %s checks=%0d (%s)", case_name, case_checks, detail);
    end else begin
      failures++;
      if (case_checks == 0) case_notes = "no check made";
      $display("FAIL %s checks=%0d: %s (%s)", case_name, case_checks, case_notes, detail);
    end
  endtask
