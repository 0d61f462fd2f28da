* the deck loaded again as written, less its .control part: no node sets, so that a uic transient starts
* every node from zero (after nodeset.inc, uic would start the capacitors from the node sets). Alters are
* lost: the caller sets its conditions again.
shell 'sed -e "/^\.control/,/^\.endc/d" -e "/^\.end *$/d" run.sp > ns.sp && echo .end >> ns.sp || echo Error: deck not written'
remcirc
source ns.sp
