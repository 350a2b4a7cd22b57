Start-up from rest on transistors
=================================

``make startup`` runs the whole macro on the crystal from rest at tt and slow_hot (bench
startup_tran, benches/startup.sp, extracted core, mirror and detector), at 60 points a cycle, and
prints the time to 400 mV at XI, the growth time constant, the first peak, the overshoot and the
settled amplitude (benches/startup_post.py). The runs are outside CI; the model's start-up is the
CI figure.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Seed and length
     - Result
   * - 1
     - 20 nA of motional current (about 10 µV at XI), 1.4 ms
     - Both corners stopped by signoff's 120-minute limit after 111 minutes of CPU each, while two
       CI runs shared the machine. No figure.
   * - 2
     - 5 µA (about 2.5 mV at XI), 0.75 ms, limit 150 minutes
     - Both finished, with the machine otherwise idle for the last part of the runs (about 95 minutes
       of CPU each). Figures below.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, transistors
     - tt, model
     - slow_hot, transistors
     - slow_hot, model
   * - Time from 2.5 mV to 400 mV (µs)
     - 400.8
     - 367.5
     - 503.3
     - 430.3
   * - Growth time constant, 5 mV to 100 mV (µs)
     - 50.8
     - 48.5
     - 63.8
     - 58.6
   * - First peak (mV)
     - 469.3
     - 478.4
     - 449.0
     - 464.0
   * - Overshoot (%)
     - 8.9
     - 10.3
     - 7.4
     - 10.5
   * - Settled at 0.75 ms, last 2,000 cycles (mV)
     - 431.0
     - 433.8
     - 418.1
     - 420.1

The model grows 5 % (tt) to 9 % (slow_hot) faster than the whole macro, so it reaches 400 mV 8 %
to 15 % early. Part of the difference is the loading of XI by the detector and the buffer,
which the fit of the core alone leaves out: the core alone gives 459.7 Ω at tt and 381.8 Ω at
slow_hot at 300 µA, the whole macro's negr bench 446.0 Ω and 367.2 Ω. The rest was not traced.
The model overshoots
by 1.4 to 3.1 points more, and both settle within 3 mV of each other. The start-up row (3 ms at
slow_hot) holds with either growth rate.


The model's figures come from its start-up run in the CI run of commit 7f3372f (the same as in
that of commit f6acb08), measured with the same code (xomeasure.startup_figures) from the moment
its envelope passes 2.5 mV and over the same 0.75 ms. The transistor runs are from
``make startup`` on commit 7f3372f. doc/startup_envelope.png overlays the four envelopes, the
model shifted in time to start at the transistor run's first window.
