# ---------------------------------------------------------------------------
# template.drc    Well and nBuLay gaps by supply
# ---------------------------------------------------------------------------
#
# The kit deck joins every source to its drain, so VDD, VDDH and VSS are one
# net there and NW.b1, NBL.c and NBL.d never fire between tapped wells on
# different supplies. This deck finds each well's supply from its labelled
# tie instead and checks those gaps again.
#
# klayout -b -r rules/template.drc -rd input=CELL.gds [-rd topcell=NAME] -rd report=OUT.lyrdb
# exits 0 when clean, 1 on violations, 2 when the check can't run.
#
# Supplies are the texts on Metal1 (8/25) and TopMetal1 (126/25). A net with
# no supply label counts as a supply of its own, so it is checked against
# every other net.

# ---------------------------------------------------------------------------
# Rule values: kit rule names, values from the kit's
# rule_decks/sg13g2_tech_default.json (NW_b1, NBL_c, NBL_d)
# ---------------------------------------------------------------------------
NW_b1 = 1.80   # um, min. PWell width between NWell regions of different net
NBL_c = 3.20   # um, min. PWell width between nBuLay regions of different net
NBL_d = 2.20   # um, min. PWell width between nBuLay and NWell of different net

RULES = [
  ["NW.b1", "Min. PWell width between NWell regions on different supplies is #{'%.2f' % NW_b1} um (kit NW.b1, checked by supply)"],
  ["NBL.c", "Min. PWell width between nBuLay regions on different supplies is #{'%.2f' % NBL_c} um (kit NBL.c, checked by supply)"],
  ["NBL.d", "Min. PWell width between nBuLay and NWell on different supplies is #{'%.2f' % NBL_d} um (kit NBL.d, checked by supply)"],
  ["WELL.tie_none", "NWell region not tied to a labelled supply"],
  ["WELL.tie_multiple", "NWell region tied to more than one labelled supply"],
  ["LABEL.none", "Layout has no supply labels (text on Metal1.text 8/25 or TopMetal1.text 126/25)"],
]

# Supply label text layers
SUPPLY_TEXT_LAYERS = [[8, 25], [126, 25]]

input_path = $input
topcell_arg = ($topcell && !$topcell.to_s.empty?) ? $topcell.to_s : nil
report_path = ($report && !$report.to_s.empty?) ? $report.to_s : nil

# Writes a report holding only the reason why the check could not run, then
# exits with status 2.  A check that cannot run never passes.
cannot_run = lambda do |msg|
  puts "ERROR: #{msg}"
  if report_path
    begin
      rdb = RBA::ReportDatabase.new("delis template DRC")
      rdb.original_file = input_path.to_s
      cat = rdb.create_category("DECK.error")
      cat.description = "The check could not run"
      cell = rdb.create_cell(topcell_arg || "?")
      item = rdb.create_item(cell.rdb_id, cat.rdb_id)
      item.add_value(msg.to_s)
      rdb.save(report_path)
    rescue => e
      puts "ERROR: could not write report #{report_path}: #{e}"
    end
  end
  puts "RESULT: ERROR (check did not run)"
  exit(2)
end

# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
(input_path && !input_path.to_s.empty?) || cannot_run.call("no input given (use -rd input=CELL.gds)")
File.file?(input_path) || cannot_run.call("input file not found: #{input_path}")
File.readable?(input_path) || cannot_run.call("input file not readable: #{input_path}")

layout = RBA::Layout.new
begin
  layout.read(input_path)
rescue => e
  cannot_run.call("cannot read #{input_path}: #{e.message}")
end

top_name = nil
if topcell_arg
  layout.cell(topcell_arg) || cannot_run.call("top cell '#{topcell_arg}' not found in #{input_path}")
  top_name = topcell_arg
else
  tops = layout.top_cells
  tops.size == 1 || cannot_run.call("#{input_path} has #{tops.size} top cells " \
                                     "(#{tops.collect(&:name).join(', ')}); give -rd topcell=NAME")
  top_name = tops[0].name
end

begin

  # -------------------------------------------------------------------------
  # Layers (flat: cells are small, and flat nets need no hierarchy mapping)
  # -------------------------------------------------------------------------
  source(input_path, top_name)
  flat
  verbose(false)

  dbu = source.layout.dbu

  activ     = input(1, 0)
  gatpoly   = input(5, 0)
  cont      = input(6, 0)
  nsd_block = input(7, 21)
  metal1    = input(8, 0)
  metal2    = input(10, 0)
  psd       = input(14, 0)
  via1      = input(19, 0)
  salblock  = input(28, 0)
  via2      = input(29, 0)
  metal3    = input(30, 0)
  nwell     = input(31, 0)
  nbulay    = input(32, 0)
  via3      = input(49, 0)
  metal4    = input(50, 0)
  via4      = input(66, 0)
  metal5    = input(67, 0)
  topvia1   = input(125, 0)
  topmetal1 = input(126, 0)

  metal1_text    = labels(8, 25)
  metal2_text    = labels(10, 25)
  topmetal1_text = labels(126, 25)

  # n+ tie in NWell, as the kit LVS derives it: Activ not under pSD (n+ is
  # the default implant in SG13G2; the ntap1 PCell draws no nSD) and not under
  # an nSD block, no gate.
  ntap = activ.and(nwell).not(psd).not(nsd_block).not(gatpoly)
  # p+ diffusion (source/drain, ptap); only used for the salicide short of a
  # butted ntap
  pdiff = activ.and(psd).not(gatpoly)
  ntap_pdiff_abutt = pdiff.not(salblock).edges.and(ntap.not(salblock).edges)
                          .extended(:in => 1.nm, :out => 1.nm)

  # -------------------------------------------------------------------------
  # Connectivity
  # -------------------------------------------------------------------------
  connect(nbulay, nwell)
  connect(nwell, ntap)
  connect(ntap, cont)
  connect(pdiff, cont)
  connect(ntap, ntap_pdiff_abutt)
  connect(ntap_pdiff_abutt, pdiff)
  connect(cont, metal1)
  connect(metal1, via1)
  connect(via1, metal2)
  connect(metal2, via2)
  connect(via2, metal3)
  connect(metal3, via3)
  connect(via3, metal4)
  connect(metal4, via4)
  connect(via4, metal5)
  connect(metal5, topvia1)
  connect(topvia1, topmetal1)
  # labels attached to their metal (names the nets in the netlist)
  connect(metal1, metal1_text)
  connect(metal2, metal2_text)
  connect(topmetal1, topmetal1_text)

  nl = netlist
  nl || raise("netlist extraction failed")
  l2n = l2n_data
  circuit = nl.circuit_by_name(top_name) || nl.top_circuit
  if !circuit && !(nwell.data.is_empty? && nbulay.data.is_empty?)
    # wells exist but no circuit came out: never pass silently
    raise("no circuit for top cell #{top_name} in the extracted netlist")
  end

  # -------------------------------------------------------------------------
  # Supply labels -> nets
  # -------------------------------------------------------------------------
  supplies_of = Hash.new { |h, k| h[k] = [] }   # net cluster id -> [names]
  n_supply_labels = 0
  [[metal1_text, metal1], [topmetal1_text, topmetal1]].each do |txt, metal|
    txt.data.each do |t|
      n_supply_labels += 1
      net = l2n.probe_net(metal.data, t.trans.disp)
      if net
        supplies_of[net.cluster_id] << t.string unless supplies_of[net.cluster_id].include?(t.string)
      else
        puts "INFO: supply label '#{t.string}' at #{(RBA::CplxTrans.new(dbu) * t.trans.disp).to_s} is not on its metal (ignored)"
      end
    end
  end

  # -------------------------------------------------------------------------
  # Wells per net, keyed by supply
  # -------------------------------------------------------------------------
  nw_by_key = {}
  nbl_by_key = {}
  tie_none = []       # [region, net name]
  tie_multiple = []   # [region, names]

  (circuit ? circuit.each_net.to_a : []).each do |net|
    nw = l2n.shapes_of_net(net, nwell.data, true).merged
    nbl = l2n.shapes_of_net(net, nbulay.data, true).merged
    next if nw.is_empty? && nbl.is_empty?
    sup = supplies_of[net.cluster_id].sort
    key = case sup.size
          when 1 then sup[0]
          when 0 then "unlabelled net #{net.expanded_name}"
          else sup.join("+")
          end
    unless nw.is_empty?
      if sup.empty?
        tie_none << [nw, net.expanded_name]
      elsif sup.size > 1
        tie_multiple << [nw, sup]
      end
      puts "INFO: NWell net #{net.expanded_name}: #{nw.count} region(s), supply #{sup.empty? ? '(none)' : sup.join(', ')}"
    end
    (nw_by_key[key] ||= RBA::Region.new).insert(nw)
    (nbl_by_key[key] ||= RBA::Region.new).insert(nbl)
  end

  # -------------------------------------------------------------------------
  # Checks
  # -------------------------------------------------------------------------
  um2dbu = lambda { |v| (v / dbu).round }
  results = {}   # rule -> [[geometry (DEdgePair/DPolygon/DBox or nil), text]]
  RULES.each { |r, _| results[r] = [] }
  to_um = RBA::CplxTrans.new(dbu)

  keys = nw_by_key.keys.sort
  gap_check = lambda do |rule, a_reg, b_reg, value, what|
    return if a_reg.is_empty? || b_reg.is_empty?
    a_reg.separation_check(b_reg, um2dbu.call(value)).each do |ep|
      d = ep.distance * dbu
      results[rule] << [to_um * ep, "#{what}: #{'%.3f' % d} um < #{'%.2f' % value} um"]
    end
  end

  keys.each_with_index do |ka, ia|
    keys.each_with_index do |kb, ib|
      next if ia == ib
      if ia < ib
        gap_check.call("NW.b1", nw_by_key[ka], nw_by_key[kb], NW_b1, "NWell #{ka} to NWell #{kb}")
        gap_check.call("NBL.c", nbl_by_key[ka], nbl_by_key[kb], NBL_c, "nBuLay #{ka} to nBuLay #{kb}")
      end
      gap_check.call("NBL.d", nbl_by_key[ka], nw_by_key[kb], NBL_d, "nBuLay #{ka} to NWell #{kb}")
    end
  end

  tie_none.each do |reg, name|
    reg.each { |p| results["WELL.tie_none"] << [to_um * p, "NWell on net #{name} reaches no supply label"] }
  end
  tie_multiple.each do |reg, names|
    reg.each { |p| results["WELL.tie_multiple"] << [to_um * p, "NWell tied to #{names.join(' and ')}"] }
  end
  if n_supply_labels == 0
    bbox = source.layout.cell(top_name).dbbox
    results["LABEL.none"] << [bbox.empty? ? nil : bbox, "no text on Metal1.text (8/25) or TopMetal1.text (126/25)"]
  end

  # -------------------------------------------------------------------------
  # Report
  # -------------------------------------------------------------------------
  rdb = RBA::ReportDatabase.new("delis template DRC")
  rdb.description = "delis template DRC (well gaps by supply, well ties)"
  rdb.generator = "klayout -b -r rules/template.drc"
  rdb.original_file = input_path.to_s
  rdb.top_cell_name = top_name
  rdb_cell = rdb.create_cell(top_name)
  total = 0
  RULES.each do |rule, desc|
    cat = rdb.create_category(rule)
    cat.description = desc
    results[rule].each do |geo, text|
      item = rdb.create_item(rdb_cell.rdb_id, cat.rdb_id)
      item.add_value(geo) if geo
      item.add_value(text)
    end
    n = results[rule].size
    total += n
    puts "#{rule}: #{n} violation#{n == 1 ? '' : 's'}"
  end
  if report_path
    rdb.save(report_path)
    puts "INFO: report written to #{report_path}"
  else
    puts "INFO: no report written (give -rd report=OUT.lyrdb)"
  end

rescue => e
  cannot_run.call("internal error: #{e.class}: #{e.message}")
end

if total > 0
  puts "RESULT: FAIL (#{total} violation#{total == 1 ? '' : 's'})"
  exit(1)
end
puts "RESULT: PASS"
