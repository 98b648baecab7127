<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Cladomo PCell library</description>
 <version/>
 <category/>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>ruby</interpreter>
 <dsl-interpreter-name/>
 <text># ----------------------------------------------------------------------------
# cladomo.lym    registers the Cladomo library in the KLayout GUI
# ----------------------------------------------------------------------------

# The PCells are written in Python, so this macro only finds the
# registration script beside it and runs it in KLayout's Python.
folder = File.dirname(File.expand_path($0 || __FILE__))
candidates = [ENV["CLADOMO_ROOT"] &amp;&amp; File.join(ENV["CLADOMO_ROOT"], "klayout"), folder].compact
script = candidates.map { |dir| File.join(dir, "cladomo_library.py") }.find { |path| File.exist?(path) }
if script
  RBA::Macro.new(script).run
else
  raise "cladomo.lym: cladomo_library.py not found; set CLADOMO_ROOT to the Cladomo checkout"
end
</text>
</klayout-macro>
