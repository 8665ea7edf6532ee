# ---------------------------------------------------------------------------
# template_cases.rb    Runs rules/template.drc on many cases in one KLayout
# ---------------------------------------------------------------------------

# klayout -b -r tests/cases/template_cases.rb -rd deck=rules/template.drc -rd jobs=JOBS.tsv
#
# KLayout takes about four seconds to start, so the cases of
# tests/test_template_drc.py share one process. Each line of JOBS.tsv holds a
# name, the input GDS, the report and a top cell (may be empty). The deck runs
# as a DRC script would, with its exit caught, and REPORT.out and REPORT.rc
# receive its printed lines and its exit status.

require "stringio"

text = File.read($deck)
File.readlines($jobs, chomp: true).each do |line|
  next if line.empty?
  _name, input, report, topcell = line.split("\t", -1)
  $input, $report, $topcell = input, report, topcell.to_s
  printed = StringIO.new
  console = $stdout
  $stdout = printed
  status = 0
  begin
    DRC::DRCEngine.new.instance_eval(text, $deck)
  rescue SystemExit => stop
    status = stop.status
  ensure
    $stdout = console
  end
  File.write("#{report}.out", printed.string)
  File.write("#{report}.rc", status.to_s)
end
