<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>imshift PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text>import os
import sys

# repo/klayout/pymacros/this.lym, so src is two folders up
source = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, "src")
source = os.path.normpath(source)
if source not in sys.path:
    sys.path.insert(0, source)

from imshift.pcells.library import register

register()
</text>
</klayout-macro>
