# yarcs HV rule deck (KLayout DRC, Ruby DSL).
#
# Checks the rules of rules/sky130_hv.py whose checker is `yarcs`: the kit deck
# sky130A_mr.drc is silent on them (it checks only hvi.1/2a, hvntm.1/2 and nwell.9
# of the HV rules).  This deck holds NO numbers: every value comes from the rule
# table, dumped to JSON by flow/rules_json.py, so the table stays the one source.
#
#   .venv/bin/python -m flow.rules_json build/drc/rules.json
#   klayout -b -r rules/yarcs_hv.drc -rd input=ABS.gds -rd report=ABS.lyrdb \
#           -rd rules=ABS.json [-rd top_cell=NAME]
#
# Each rule's category in the report is the table key (e.g. hvdifftap.17).
# A `yarcs` rule without a check here, or a check whose kind/layers no longer
# match the table, stops the run with an error naming rules/sky130_hv.py.
require 'json'

TABLE = "rules/sky130_hv.py"

def yarcs_die(msg)
  STDERR.puts("yarcs_hv.drc: ERROR: #{msg}")
  raise "yarcs_hv.drc: #{msg}"
end

yarcs_die("no -rd rules=FILE.json (make it: python -m flow.rules_json FILE.json, from #{TABLE})") unless $rules
yarcs_die("no -rd input=FILE.gds") unless $input
yarcs_die("no -rd report=FILE.lyrdb") unless $report
yarcs_die("rules file #{$rules} missing (make it from #{TABLE} with flow/rules_json.py)") unless File.exist?($rules)
TABLE_DATA = JSON.parse(File.read($rules))
RULES = TABLE_DATA["rules"] || yarcs_die("#{$rules}: no 'rules' (not made from #{TABLE}?)")
LAYER_MAP = TABLE_DATA["layers"] || yarcs_die("#{$rules}: no 'layers' (not made from #{TABLE}?)")

source($input, $top_cell)
report("yarcs HV rules (#{TABLE})", $report)
# flat: small cells and arrays; errors come back in top-cell coordinates
flat

def yarcs_layer(name)
  ld = LAYER_MAP[name] || yarcs_die("#{TABLE}: layer '#{name}' missing from LAYERS")
  polygons(ld[0], ld[1])
end

# --- layers, derived as the kit derives them ------------------------------------
nwell = yarcs_layer("nwell")
diff  = yarcs_layer("diff")
tap   = yarcs_layer("tap")
poly  = yarcs_layer("poly")
licon = yarcs_layer("licon")
hvi   = yarcs_layer("hvi")
hvntm = yarcs_layer("hvntm")
npc   = yarcs_layer("npc")
nsdm  = yarcs_layer("nsdm")
psdm  = yarcs_layer("psdm")

difftap = diff.or(tap)
ndiff = diff.and(nsdm)
pdiff = diff.and(psdm)
ntap  = tap.and(nsdm)
ptap  = tap.and(psdm)
gate  = poly.and(diff)
hvgate = gate.and(hvi)
# HV = touching the thick-oxide marker
difftap_hv = difftap.interacting(hvi)
diff_hv  = diff.interacting(hvi)
ndiff_hv = ndiff.interacting(hvi)
pdiff_hv = pdiff.interacting(hvi)
ntap_hv  = ntap.interacting(hvi)
ptap_hv  = ptap.interacting(hvi)
nwell_hv = nwell.interacting(hvi)
nwell_lv = nwell.not_interacting(hvi)
# contacts: on poly (not touching diff/tap), on diff, on tap
polylicon = licon.interacting(poly).not_interacting(difftap)
difflicon = licon.interacting(diff)
taplicon  = licon.interacting(tap)
# gate length edges: the poly edges inside diff; width edges: the rest
gate_len_edges = gate.edges.inside_part(diff)
gate_w_edges   = gate.edges.not(gate_len_edges)

# "encloses by v in one direction": the contact grown by v along x, or along y,
# lies inside the outer layer (PER licon.7, licon.8a).  Every contact's two grown boxes
# are judged at once, each alone (raw: no merging of neighbouring boxes), against the
# merged outer layer; a contact fails when both of its boxes do.  (A loop subtracting
# the whole layer from each box took 16 of the 20 s of a 700-instance array.)
def yarcs_one_direction(engine, inner, outer, v)
  dbu_v = (v / engine.dbu).round
  outer_r = outer.data.dup
  outer_r.merged_semantics = true
  contacts = []
  grown = { :x => RBA::Region::new, :y => RBA::Region::new }
  grown.each_value { |g| g.merged_semantics = false }
  inner.data.each do |p|
    b = p.bbox
    contacts << [p, b.enlarged(dbu_v, 0), b.enlarged(0, dbu_v)]
    grown[:x].insert(contacts[-1][1])
    grown[:y].insert(contacts[-1][2])
  end
  out = {}
  grown.each { |k, g| out[k] = {}; g.not_inside(outer_r).each { |q| out[k][q.bbox.to_s] = true } }
  bad = RBA::Region::new
  contacts.each { |p, bx, by| bad.insert(p) if out[:x][bx.to_s] && out[:y][by.to_s] }
  DRC::DRCLayer::new(engine, bad)
end

# --- one check per rule: key => [kind, layers, proc(v) -> [error layers]] ----------
E = euclidian
P = projection
CHECKS = {
  "hvdifftap.22" => ["enclosure", ["diff", "hvi"],
    lambda { |v| [hvi.enclosing(difftap_hv, v, E), difftap_hv.not(hvi)] }],
  "nwell.8" => ["space", ["nwell"],
    lambda { |v| [nwell_hv.space(v, E), nwell_hv.separation(nwell_lv, v, E)] }],
  "hvdifftap.14" => ["width", ["diff"],
    lambda { |v| [diff_hv.width(v, E)] }],
  "hvdifftap.15a" => ["space", ["diff"],
    lambda { |v| [diff_hv.space(v, E)] }],
  "hvdifftap.15b" => ["space", ["ndiff", "ptap"],
    lambda { |v| [ndiff_hv.separation(ptap_hv, v, E), ndiff_hv.and(ptap_hv)] }],
  "hvdifftap.17" => ["enclosure", ["pdiff", "nwell"],
    lambda { |v| [nwell.enclosing(pdiff_hv, v, E), pdiff_hv.not(nwell)] }],
  "hvdifftap.18" => ["space", ["ndiff", "nwell"],
    lambda { |v| [ndiff_hv.separation(nwell, v, E), ndiff_hv.and(nwell)] }],
  "hvdifftap.19" => ["enclosure", ["ntap", "nwell"],
    lambda { |v| [nwell.enclosing(ntap_hv, v, E), ntap_hv.not(nwell)] }],
  "hvdifftap.20" => ["space", ["ptap", "nwell"],
    lambda { |v| [ptap_hv.separation(nwell, v, E), ptap_hv.and(nwell)] }],
  "hvntm.3" => ["enclosure", ["ndiff", "hvntm"],
    lambda { |v| [hvntm.enclosing(ndiff_hv, v, E), ndiff_hv.not(hvntm)] }],
  "hvntm.5" => ["space", ["pdiff", "hvntm"],
    lambda { |v| [pdiff_hv.separation(hvntm, v, E), pdiff_hv.and(hvntm)] }],
  "hvntm.6a" => ["space", ["ptap", "hvntm"],
    lambda { |v| [ptap_hv.separation(hvntm, v, E), ptap_hv.and(hvntm)] }],
  "hvpoly.13" => ["width", ["hvgate"],
    lambda { |v| [hvgate.edges.inside_part(diff).width(v, P)] }],
  "npc.4" => ["space", ["npc", "gate"],
    lambda { |v| [npc.separation(gate, v, E), npc.and(gate)] }],
  # Rules the kit deck lists but does not check (checker must be `yarcs` in the table)
  "nsd.5a" => ["enclosure", ["ndiff", "nsdm"],
    lambda { |v| d = diff.interacting(nsdm); [nsdm.enclosing(d, v, E), d.not(nsdm).not(psdm)] }],
  "psd.5a" => ["enclosure", ["pdiff", "psdm"],
    lambda { |v| d = diff.interacting(psdm); [psdm.enclosing(d, v, E), d.not(psdm).not(nsdm)] }],
  "poly.4" => ["space", ["poly", "diff"],
    lambda { |v| [poly.separation(diff, v, E)] }],
  "poly.7" => ["extension", ["diff", "poly"],
    lambda { |v| [diff.edges.enclosing(gate_len_edges, v, P)] }],
  "poly.8" => ["extension", ["poly", "diff"],
    lambda { |v| [poly.edges.enclosing(gate_w_edges, v, P)] }],
  "licon.1" => ["exact", ["licon"],
    lambda { |v| [licon.non_rectangles, licon.width(v, E), licon.edges.without_length(v)] }],
  "licon.5c" => ["enclosure", ["licon", "diff"],
    lambda { |v| [diff.enclosing(difflicon, v, E), difflicon.not(diff)] }],
  "licon.7" => ["enclosure", ["licon", "tap"],
    lambda { |v| [yarcs_one_direction(self, taplicon, tap, v)] }],
  "licon.8" => ["enclosure", ["licon", "poly"],
    lambda { |v| [poly.enclosing(polylicon, v, E), polylicon.not(poly)] }],
  "licon.8a" => ["enclosure", ["licon", "poly"],
    lambda { |v| [yarcs_one_direction(self, polylicon, poly, v)] }],
  "licon.11" => ["space", ["licon", "hvgate"],
    lambda { |v| [licon.separation(hvgate, v, E)] }],
  "licon.14" => ["space", ["polylicon", "diff"],
    lambda { |v| [polylicon.separation(diff, v, E)] }],
  "licon.9" => ["space", ["polylicon", "psdm"],
    lambda { |v| [polylicon.separation(psdm, v, E), polylicon.and(psdm)] }],
  "licon.15" => ["enclosure", ["polylicon", "npc"],
    lambda { |v| [npc.enclosing(polylicon, v, E), polylicon.not(npc)] }],
}

n_checked = 0
RULES.keys.sort.each do |key|
  r = RULES[key]
  next unless r["checker"] == "yarcs"
  chk = CHECKS[key] || yarcs_die("#{TABLE}: rule #{key} has checker 'yarcs' but rules/yarcs_hv.drc has no check for it")
  kind, layers, fn = chk
  if r["kind"] != kind || r["layers"] != layers
    yarcs_die("#{TABLE}: rule #{key} is #{r['kind']} #{r['layers'].inspect} in the table, " +
              "but rules/yarcs_hv.drc checks it as #{kind} #{layers.inspect}")
  end
  v = r["value"]
  yarcs_die("#{TABLE}: rule #{key} has no numeric value") unless v.is_a?(Numeric)
  fn.call(v).each { |err| err.output(key, "#{key} (#{TABLE}): #{kind} #{layers.join('/')} #{v} um") }
  n_checked += 1
end
log("yarcs_hv.drc: #{n_checked} rules checked from #{$rules}")
