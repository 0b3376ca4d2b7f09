# Stale decision in the first gear window

The first acquisition window after the divider restart counted a sign change on its first decision, because the
previous decision register still held one from an earlier run. With every decision early and the code clipped at 64
LSB, the clipped-window rule then stepped the gear down although the decisions had never changed sign. A flag now
marks whether the previous decision belongs to the current closed-loop run, and the testbench drives a clipped
window without a sign change at gear 0.
