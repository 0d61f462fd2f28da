* node sets: each node's voltage in the present solution (wrnodev writes .ic lines) as a .nodeset, and the
* deck loaded again with them, less its .control part (run.sp: the name signoff gives the deck it runs).
* Nodes whose names match the caller's regular expression nsfree get none: the ones it alters (a node set
* there would hold the old level at the start of each operating point). Every later operating point starts
* from the node sets. Alters are lost: the caller sets its conditions again.
wrnodev ns.ic
shell 'sed -e "/^\.control/,/^\.endc/d" -e "/^\.end *$/d" run.sp > ns.sp && sed -n -E -e "/^\.ic v\(($nsfree)\) /d" -e "s/^\.ic /.nodeset /p" ns.ic >> ns.sp && echo .end >> ns.sp || echo Error: node sets not written'
remcirc
source ns.sp
