delay step bench
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
.csparam supply = {vdd}
.csparam hold64 = 1.4619e-07
.csparam hold127 = 2.8825e-07
.csparam hold0 = 5.6663e-07

* CLOCK PADS
Vp srcp 0 pulse(0 {vddq} 0.1n 80p 80p 420p 1n)
Vn srcn 0 pulse({vddq} 0 0.1n 80p 80p 420p 1n)
Rp srcp inp 50
Rn srcn inn 50

* CODE
* Code 0 until 12 ns, then one LSB every 2.13 ns up to 127 and back to 0, with 10 ns holds
* at 64 (146.19 ns) and 127 (288.25 ns) and a 12 ns hold at 0 from 566.63 ns.
* The step is not a whole number of clock periods, so code changes land at every clock phase.
Vc0 cb0 0 pwl(0.00n {vdd} 12.00n {vdd} 12.05n 0 14.13n 0 14.18n {vdd} 16.26n {vdd}
+ 16.31n 0 18.39n 0 18.44n {vdd} 20.52n {vdd} 20.57n 0 22.65n 0
+ 22.70n {vdd} 24.78n {vdd} 24.83n 0 26.91n 0 26.96n {vdd} 29.04n {vdd}
+ 29.09n 0 31.17n 0 31.22n {vdd} 33.30n {vdd} 33.35n 0 35.43n 0
+ 35.48n {vdd} 37.56n {vdd} 37.61n 0 39.69n 0 39.74n {vdd} 41.82n {vdd}
+ 41.87n 0 43.95n 0 44.00n {vdd} 46.08n {vdd} 46.13n 0 48.21n 0
+ 48.26n {vdd} 50.34n {vdd} 50.39n 0 52.47n 0 52.52n {vdd} 54.60n {vdd}
+ 54.65n 0 56.73n 0 56.78n {vdd} 58.86n {vdd} 58.91n 0 60.99n 0
+ 61.04n {vdd} 63.12n {vdd} 63.17n 0 65.25n 0 65.30n {vdd} 67.38n {vdd}
+ 67.43n 0 69.51n 0 69.56n {vdd} 71.64n {vdd} 71.69n 0 73.77n 0
+ 73.82n {vdd} 75.90n {vdd} 75.95n 0 78.03n 0 78.08n {vdd} 80.16n {vdd}
+ 80.21n 0 82.29n 0 82.34n {vdd} 84.42n {vdd} 84.47n 0 86.55n 0
+ 86.60n {vdd} 88.68n {vdd} 88.73n 0 90.81n 0 90.86n {vdd} 92.94n {vdd}
+ 92.99n 0 95.07n 0 95.12n {vdd} 97.20n {vdd} 97.25n 0 99.33n 0
+ 99.38n {vdd} 101.46n {vdd} 101.51n 0 103.59n 0 103.64n {vdd} 105.72n {vdd}
+ 105.77n 0 107.85n 0 107.90n {vdd} 109.98n {vdd} 110.03n 0 112.11n 0
+ 112.16n {vdd} 114.24n {vdd} 114.29n 0 116.37n 0 116.42n {vdd} 118.50n {vdd}
+ 118.55n 0 120.63n 0 120.68n {vdd} 122.76n {vdd} 122.81n 0 124.89n 0
+ 124.94n {vdd} 127.02n {vdd} 127.07n 0 129.15n 0 129.20n {vdd} 131.28n {vdd}
+ 131.33n 0 133.41n 0 133.46n {vdd} 135.54n {vdd} 135.59n 0 137.67n 0
+ 137.72n {vdd} 139.80n {vdd} 139.85n 0 141.93n 0 141.98n {vdd} 144.06n {vdd}
+ 144.11n 0 146.19n 0 146.24n {vdd} 156.19n {vdd} 156.24n 0 158.32n 0
+ 158.37n {vdd} 160.45n {vdd} 160.50n 0 162.58n 0 162.63n {vdd} 164.71n {vdd}
+ 164.76n 0 166.84n 0 166.89n {vdd} 168.97n {vdd} 169.02n 0 171.10n 0
+ 171.15n {vdd} 173.23n {vdd} 173.28n 0 175.36n 0 175.41n {vdd} 177.49n {vdd}
+ 177.54n 0 179.62n 0 179.67n {vdd} 181.75n {vdd} 181.80n 0 183.88n 0
+ 183.93n {vdd} 186.01n {vdd} 186.06n 0 188.14n 0 188.19n {vdd} 190.27n {vdd}
+ 190.32n 0 192.40n 0 192.45n {vdd} 194.53n {vdd} 194.58n 0 196.66n 0
+ 196.71n {vdd} 198.79n {vdd} 198.84n 0 200.92n 0 200.97n {vdd} 203.05n {vdd}
+ 203.10n 0 205.18n 0 205.23n {vdd} 207.31n {vdd} 207.36n 0 209.44n 0
+ 209.49n {vdd} 211.57n {vdd} 211.62n 0 213.70n 0 213.75n {vdd} 215.83n {vdd}
+ 215.88n 0 217.96n 0 218.01n {vdd} 220.09n {vdd} 220.14n 0 222.22n 0
+ 222.27n {vdd} 224.35n {vdd} 224.40n 0 226.48n 0 226.53n {vdd} 228.61n {vdd}
+ 228.66n 0 230.74n 0 230.79n {vdd} 232.87n {vdd} 232.92n 0 235.00n 0
+ 235.05n {vdd} 237.13n {vdd} 237.18n 0 239.26n 0 239.31n {vdd} 241.39n {vdd}
+ 241.44n 0 243.52n 0 243.57n {vdd} 245.65n {vdd} 245.70n 0 247.78n 0
+ 247.83n {vdd} 249.91n {vdd} 249.96n 0 252.04n 0 252.09n {vdd} 254.17n {vdd}
+ 254.22n 0 256.30n 0 256.35n {vdd} 258.43n {vdd} 258.48n 0 260.56n 0
+ 260.61n {vdd} 262.69n {vdd} 262.74n 0 264.82n 0 264.87n {vdd} 266.95n {vdd}
+ 267.00n 0 269.08n 0 269.13n {vdd} 271.21n {vdd} 271.26n 0 273.34n 0
+ 273.39n {vdd} 275.47n {vdd} 275.52n 0 277.60n 0 277.65n {vdd} 279.73n {vdd}
+ 279.78n 0 281.86n 0 281.91n {vdd} 283.99n {vdd} 284.04n 0 286.12n 0
+ 286.17n {vdd} 288.25n {vdd} 288.30n 0 298.25n 0 298.30n {vdd} 300.38n {vdd}
+ 300.43n 0 302.51n 0 302.56n {vdd} 304.64n {vdd} 304.69n 0 306.77n 0
+ 306.82n {vdd} 308.90n {vdd} 308.95n 0 311.03n 0 311.08n {vdd} 313.16n {vdd}
+ 313.21n 0 315.29n 0 315.34n {vdd} 317.42n {vdd} 317.47n 0 319.55n 0
+ 319.60n {vdd} 321.68n {vdd} 321.73n 0 323.81n 0 323.86n {vdd} 325.94n {vdd}
+ 325.99n 0 328.07n 0 328.12n {vdd} 330.20n {vdd} 330.25n 0 332.33n 0
+ 332.38n {vdd} 334.46n {vdd} 334.51n 0 336.59n 0 336.64n {vdd} 338.72n {vdd}
+ 338.77n 0 340.85n 0 340.90n {vdd} 342.98n {vdd} 343.03n 0 345.11n 0
+ 345.16n {vdd} 347.24n {vdd} 347.29n 0 349.37n 0 349.42n {vdd} 351.50n {vdd}
+ 351.55n 0 353.63n 0 353.68n {vdd} 355.76n {vdd} 355.81n 0 357.89n 0
+ 357.94n {vdd} 360.02n {vdd} 360.07n 0 362.15n 0 362.20n {vdd} 364.28n {vdd}
+ 364.33n 0 366.41n 0 366.46n {vdd} 368.54n {vdd} 368.59n 0 370.67n 0
+ 370.72n {vdd} 372.80n {vdd} 372.85n 0 374.93n 0 374.98n {vdd} 377.06n {vdd}
+ 377.11n 0 379.19n 0 379.24n {vdd} 381.32n {vdd} 381.37n 0 383.45n 0
+ 383.50n {vdd} 385.58n {vdd} 385.63n 0 387.71n 0 387.76n {vdd} 389.84n {vdd}
+ 389.89n 0 391.97n 0 392.02n {vdd} 394.10n {vdd} 394.15n 0 396.23n 0
+ 396.28n {vdd} 398.36n {vdd} 398.41n 0 400.49n 0 400.54n {vdd} 402.62n {vdd}
+ 402.67n 0 404.75n 0 404.80n {vdd} 406.88n {vdd} 406.93n 0 409.01n 0
+ 409.06n {vdd} 411.14n {vdd} 411.19n 0 413.27n 0 413.32n {vdd} 415.40n {vdd}
+ 415.45n 0 417.53n 0 417.58n {vdd} 419.66n {vdd} 419.71n 0 421.79n 0
+ 421.84n {vdd} 423.92n {vdd} 423.97n 0 426.05n 0 426.10n {vdd} 428.18n {vdd}
+ 428.23n 0 430.31n 0 430.36n {vdd} 432.44n {vdd} 432.49n 0 434.57n 0
+ 434.62n {vdd} 436.70n {vdd} 436.75n 0 438.83n 0 438.88n {vdd} 440.96n {vdd}
+ 441.01n 0 443.09n 0 443.14n {vdd} 445.22n {vdd} 445.27n 0 447.35n 0
+ 447.40n {vdd} 449.48n {vdd} 449.53n 0 451.61n 0 451.66n {vdd} 453.74n {vdd}
+ 453.79n 0 455.87n 0 455.92n {vdd} 458.00n {vdd} 458.05n 0 460.13n 0
+ 460.18n {vdd} 462.26n {vdd} 462.31n 0 464.39n 0 464.44n {vdd} 466.52n {vdd}
+ 466.57n 0 468.65n 0 468.70n {vdd} 470.78n {vdd} 470.83n 0 472.91n 0
+ 472.96n {vdd} 475.04n {vdd} 475.09n 0 477.17n 0 477.22n {vdd} 479.30n {vdd}
+ 479.35n 0 481.43n 0 481.48n {vdd} 483.56n {vdd} 483.61n 0 485.69n 0
+ 485.74n {vdd} 487.82n {vdd} 487.87n 0 489.95n 0 490.00n {vdd} 492.08n {vdd}
+ 492.13n 0 494.21n 0 494.26n {vdd} 496.34n {vdd} 496.39n 0 498.47n 0
+ 498.52n {vdd} 500.60n {vdd} 500.65n 0 502.73n 0 502.78n {vdd} 504.86n {vdd}
+ 504.91n 0 506.99n 0 507.04n {vdd} 509.12n {vdd} 509.17n 0 511.25n 0
+ 511.30n {vdd} 513.38n {vdd} 513.43n 0 515.51n 0 515.56n {vdd} 517.64n {vdd}
+ 517.69n 0 519.77n 0 519.82n {vdd} 521.90n {vdd} 521.95n 0 524.03n 0
+ 524.08n {vdd} 526.16n {vdd} 526.21n 0 528.29n 0 528.34n {vdd} 530.42n {vdd}
+ 530.47n 0 532.55n 0 532.60n {vdd} 534.68n {vdd} 534.73n 0 536.81n 0
+ 536.86n {vdd} 538.94n {vdd} 538.99n 0 541.07n 0 541.12n {vdd} 543.20n {vdd}
+ 543.25n 0 545.33n 0 545.38n {vdd} 547.46n {vdd} 547.51n 0 549.59n 0
+ 549.64n {vdd} 551.72n {vdd} 551.77n 0 553.85n 0 553.90n {vdd} 555.98n {vdd}
+ 556.03n 0 558.11n 0 558.16n {vdd} 560.24n {vdd} 560.29n 0 562.37n 0
+ 562.42n {vdd} 564.50n {vdd} 564.55n 0 566.63n 0 566.68n {vdd})
XMNC0 c0 cb0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC0 c0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc1 cb1 0 pwl(0.00n {vdd} 14.13n {vdd} 14.18n 0 18.39n 0 18.44n {vdd} 22.65n {vdd}
+ 22.70n 0 26.91n 0 26.96n {vdd} 31.17n {vdd} 31.22n 0 35.43n 0
+ 35.48n {vdd} 39.69n {vdd} 39.74n 0 43.95n 0 44.00n {vdd} 48.21n {vdd}
+ 48.26n 0 52.47n 0 52.52n {vdd} 56.73n {vdd} 56.78n 0 60.99n 0
+ 61.04n {vdd} 65.25n {vdd} 65.30n 0 69.51n 0 69.56n {vdd} 73.77n {vdd}
+ 73.82n 0 78.03n 0 78.08n {vdd} 82.29n {vdd} 82.34n 0 86.55n 0
+ 86.60n {vdd} 90.81n {vdd} 90.86n 0 95.07n 0 95.12n {vdd} 99.33n {vdd}
+ 99.38n 0 103.59n 0 103.64n {vdd} 107.85n {vdd} 107.90n 0 112.11n 0
+ 112.16n {vdd} 116.37n {vdd} 116.42n 0 120.63n 0 120.68n {vdd} 124.89n {vdd}
+ 124.94n 0 129.15n 0 129.20n {vdd} 133.41n {vdd} 133.46n 0 137.67n 0
+ 137.72n {vdd} 141.93n {vdd} 141.98n 0 146.19n 0 146.24n {vdd} 158.32n {vdd}
+ 158.37n 0 162.58n 0 162.63n {vdd} 166.84n {vdd} 166.89n 0 171.10n 0
+ 171.15n {vdd} 175.36n {vdd} 175.41n 0 179.62n 0 179.67n {vdd} 183.88n {vdd}
+ 183.93n 0 188.14n 0 188.19n {vdd} 192.40n {vdd} 192.45n 0 196.66n 0
+ 196.71n {vdd} 200.92n {vdd} 200.97n 0 205.18n 0 205.23n {vdd} 209.44n {vdd}
+ 209.49n 0 213.70n 0 213.75n {vdd} 217.96n {vdd} 218.01n 0 222.22n 0
+ 222.27n {vdd} 226.48n {vdd} 226.53n 0 230.74n 0 230.79n {vdd} 235.00n {vdd}
+ 235.05n 0 239.26n 0 239.31n {vdd} 243.52n {vdd} 243.57n 0 247.78n 0
+ 247.83n {vdd} 252.04n {vdd} 252.09n 0 256.30n 0 256.35n {vdd} 260.56n {vdd}
+ 260.61n 0 264.82n 0 264.87n {vdd} 269.08n {vdd} 269.13n 0 273.34n 0
+ 273.39n {vdd} 277.60n {vdd} 277.65n 0 281.86n 0 281.91n {vdd} 286.12n {vdd}
+ 286.17n 0 300.38n 0 300.43n {vdd} 304.64n {vdd} 304.69n 0 308.90n 0
+ 308.95n {vdd} 313.16n {vdd} 313.21n 0 317.42n 0 317.47n {vdd} 321.68n {vdd}
+ 321.73n 0 325.94n 0 325.99n {vdd} 330.20n {vdd} 330.25n 0 334.46n 0
+ 334.51n {vdd} 338.72n {vdd} 338.77n 0 342.98n 0 343.03n {vdd} 347.24n {vdd}
+ 347.29n 0 351.50n 0 351.55n {vdd} 355.76n {vdd} 355.81n 0 360.02n 0
+ 360.07n {vdd} 364.28n {vdd} 364.33n 0 368.54n 0 368.59n {vdd} 372.80n {vdd}
+ 372.85n 0 377.06n 0 377.11n {vdd} 381.32n {vdd} 381.37n 0 385.58n 0
+ 385.63n {vdd} 389.84n {vdd} 389.89n 0 394.10n 0 394.15n {vdd} 398.36n {vdd}
+ 398.41n 0 402.62n 0 402.67n {vdd} 406.88n {vdd} 406.93n 0 411.14n 0
+ 411.19n {vdd} 415.40n {vdd} 415.45n 0 419.66n 0 419.71n {vdd} 423.92n {vdd}
+ 423.97n 0 428.18n 0 428.23n {vdd} 432.44n {vdd} 432.49n 0 436.70n 0
+ 436.75n {vdd} 440.96n {vdd} 441.01n 0 445.22n 0 445.27n {vdd} 449.48n {vdd}
+ 449.53n 0 453.74n 0 453.79n {vdd} 458.00n {vdd} 458.05n 0 462.26n 0
+ 462.31n {vdd} 466.52n {vdd} 466.57n 0 470.78n 0 470.83n {vdd} 475.04n {vdd}
+ 475.09n 0 479.30n 0 479.35n {vdd} 483.56n {vdd} 483.61n 0 487.82n 0
+ 487.87n {vdd} 492.08n {vdd} 492.13n 0 496.34n 0 496.39n {vdd} 500.60n {vdd}
+ 500.65n 0 504.86n 0 504.91n {vdd} 509.12n {vdd} 509.17n 0 513.38n 0
+ 513.43n {vdd} 517.64n {vdd} 517.69n 0 521.90n 0 521.95n {vdd} 526.16n {vdd}
+ 526.21n 0 530.42n 0 530.47n {vdd} 534.68n {vdd} 534.73n 0 538.94n 0
+ 538.99n {vdd} 543.20n {vdd} 543.25n 0 547.46n 0 547.51n {vdd} 551.72n {vdd}
+ 551.77n 0 555.98n 0 556.03n {vdd} 560.24n {vdd} 560.29n 0 564.50n 0
+ 564.55n {vdd})
XMNC1 c1 cb1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 c1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc2 cb2 0 pwl(0.00n {vdd} 18.39n {vdd} 18.44n 0 26.91n 0 26.96n {vdd} 35.43n {vdd}
+ 35.48n 0 43.95n 0 44.00n {vdd} 52.47n {vdd} 52.52n 0 60.99n 0
+ 61.04n {vdd} 69.51n {vdd} 69.56n 0 78.03n 0 78.08n {vdd} 86.55n {vdd}
+ 86.60n 0 95.07n 0 95.12n {vdd} 103.59n {vdd} 103.64n 0 112.11n 0
+ 112.16n {vdd} 120.63n {vdd} 120.68n 0 129.15n 0 129.20n {vdd} 137.67n {vdd}
+ 137.72n 0 146.19n 0 146.24n {vdd} 162.58n {vdd} 162.63n 0 171.10n 0
+ 171.15n {vdd} 179.62n {vdd} 179.67n 0 188.14n 0 188.19n {vdd} 196.66n {vdd}
+ 196.71n 0 205.18n 0 205.23n {vdd} 213.70n {vdd} 213.75n 0 222.22n 0
+ 222.27n {vdd} 230.74n {vdd} 230.79n 0 239.26n 0 239.31n {vdd} 247.78n {vdd}
+ 247.83n 0 256.30n 0 256.35n {vdd} 264.82n {vdd} 264.87n 0 273.34n 0
+ 273.39n {vdd} 281.86n {vdd} 281.91n 0 304.64n 0 304.69n {vdd} 313.16n {vdd}
+ 313.21n 0 321.68n 0 321.73n {vdd} 330.20n {vdd} 330.25n 0 338.72n 0
+ 338.77n {vdd} 347.24n {vdd} 347.29n 0 355.76n 0 355.81n {vdd} 364.28n {vdd}
+ 364.33n 0 372.80n 0 372.85n {vdd} 381.32n {vdd} 381.37n 0 389.84n 0
+ 389.89n {vdd} 398.36n {vdd} 398.41n 0 406.88n 0 406.93n {vdd} 415.40n {vdd}
+ 415.45n 0 423.92n 0 423.97n {vdd} 432.44n {vdd} 432.49n 0 440.96n 0
+ 441.01n {vdd} 449.48n {vdd} 449.53n 0 458.00n 0 458.05n {vdd} 466.52n {vdd}
+ 466.57n 0 475.04n 0 475.09n {vdd} 483.56n {vdd} 483.61n 0 492.08n 0
+ 492.13n {vdd} 500.60n {vdd} 500.65n 0 509.12n 0 509.17n {vdd} 517.64n {vdd}
+ 517.69n 0 526.16n 0 526.21n {vdd} 534.68n {vdd} 534.73n 0 543.20n 0
+ 543.25n {vdd} 551.72n {vdd} 551.77n 0 560.24n 0 560.29n {vdd})
XMNC2 c2 cb2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 c2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc3 cb3 0 pwl(0.00n {vdd} 26.91n {vdd} 26.96n 0 43.95n 0 44.00n {vdd} 60.99n {vdd}
+ 61.04n 0 78.03n 0 78.08n {vdd} 95.07n {vdd} 95.12n 0 112.11n 0
+ 112.16n {vdd} 129.15n {vdd} 129.20n 0 146.19n 0 146.24n {vdd} 171.10n {vdd}
+ 171.15n 0 188.14n 0 188.19n {vdd} 205.18n {vdd} 205.23n 0 222.22n 0
+ 222.27n {vdd} 239.26n {vdd} 239.31n 0 256.30n 0 256.35n {vdd} 273.34n {vdd}
+ 273.39n 0 313.16n 0 313.21n {vdd} 330.20n {vdd} 330.25n 0 347.24n 0
+ 347.29n {vdd} 364.28n {vdd} 364.33n 0 381.32n 0 381.37n {vdd} 398.36n {vdd}
+ 398.41n 0 415.40n 0 415.45n {vdd} 432.44n {vdd} 432.49n 0 449.48n 0
+ 449.53n {vdd} 466.52n {vdd} 466.57n 0 483.56n 0 483.61n {vdd} 500.60n {vdd}
+ 500.65n 0 517.64n 0 517.69n {vdd} 534.68n {vdd} 534.73n 0 551.72n 0
+ 551.77n {vdd})
XMNC3 c3 cb3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 c3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc4 cb4 0 pwl(0.00n {vdd} 43.95n {vdd} 44.00n 0 78.03n 0 78.08n {vdd} 112.11n {vdd}
+ 112.16n 0 146.19n 0 146.24n {vdd} 188.14n {vdd} 188.19n 0 222.22n 0
+ 222.27n {vdd} 256.30n {vdd} 256.35n 0 330.20n 0 330.25n {vdd} 364.28n {vdd}
+ 364.33n 0 398.36n 0 398.41n {vdd} 432.44n {vdd} 432.49n 0 466.52n 0
+ 466.57n {vdd} 500.60n {vdd} 500.65n 0 534.68n 0 534.73n {vdd})
XMNC4 c4 cb4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 c4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc5 cb5 0 pwl(0.00n {vdd} 78.03n {vdd} 78.08n 0 146.19n 0 146.24n {vdd} 222.22n {vdd}
+ 222.27n 0 364.28n 0 364.33n {vdd} 432.44n {vdd} 432.49n 0 500.60n 0
+ 500.65n {vdd})
XMNC5 c5 cb5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC5 c5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc6 cb6 0 pwl(0.00n {vdd} 146.19n {vdd} 146.24n 0 432.44n 0 432.49n {vdd})
XMNC6 c6 cb6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC6 c6 cb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RESET
Vrst rstb 0 pwl(0 0 6n 0 6.05n {vdd})
XMNR rst rstb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CLOCK PATH
Xrx inp inn ck vdd 0 clock_receiver
Xdl ck c0 c1 c2 c3 c4 c5 c6 ckd vdd 0 delay_line
Xdiv ckd rst ph0 ph90 ph180 ph270 vdd 0 iq_divider

* LOADS
* Each phase drives three slicer clock pins and one demux pin, all a 4/2 inverter. Copies of that
* first stage stand in for the cells here, because the full cells make this run 30x slower.
XLP0_0 l0_0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN0_0 l0_0 ph0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL0_0 l0_0 0 10f
XLP0_1 l0_1 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN0_1 l0_1 ph0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL0_1 l0_1 0 10f
XLP0_2 l0_2 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN0_2 l0_2 ph0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL0_2 l0_2 0 10f
XLP0_3 l0_3 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN0_3 l0_3 ph0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL0_3 l0_3 0 10f
XLP90_0 l90_0 ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN90_0 l90_0 ph90 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL90_0 l90_0 0 10f
XLP90_1 l90_1 ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN90_1 l90_1 ph90 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL90_1 l90_1 0 10f
XLP90_2 l90_2 ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN90_2 l90_2 ph90 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL90_2 l90_2 0 10f
XLP90_3 l90_3 ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN90_3 l90_3 ph90 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL90_3 l90_3 0 10f
XLP180_0 l180_0 ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN180_0 l180_0 ph180 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL180_0 l180_0 0 10f
XLP180_1 l180_1 ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN180_1 l180_1 ph180 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL180_1 l180_1 0 10f
XLP180_2 l180_2 ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN180_2 l180_2 ph180 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL180_2 l180_2 0 10f
XLP180_3 l180_3 ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN180_3 l180_3 ph180 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL180_3 l180_3 0 10f
XLP270_0 l270_0 ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN270_0 l270_0 ph270 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL270_0 l270_0 0 10f
XLP270_1 l270_1 ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN270_1 l270_1 ph270 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL270_1 l270_1 0 10f
XLP270_2 l270_2 ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN270_2 l270_2 ph270 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL270_2 l270_2 0 10f
XLP270_3 l270_3 ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN270_3 l270_3 ph270 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL270_3 l270_3 0 10f

.tran 10p 578.63n

.control
set nomoremode
run
write nodes.raw
rusage time
let half = 0.5*supply
let vdiff = v(inp) - v(inn)
let dck = v(ckd) gt half
let dph = v(ph0) gt half
let n = length(dck)
let rise_ck = dck[1,n-1]*(1 - dck[0,n-2])
let rise_ph = dph[1,n-1]*(1 - dph[0,n-2])
let tt = time[1,n-1]

* CLOCK PATH DELAY
* The pad edge behind a ph0 edge is found by count: the delay line output edge just before the
* ph0 edge is its n-th, so the pad edge is the n-th one too.
foreach code 0 64 127
  if $code eq 0
    let from = 9.5e-9
  end
  if $code eq 64
    let from = hold64 + 6e-9
  end
  if $code eq 127
    let from = hold127 + 6e-9
  end
  meas tran tph when v(ph0)=$&half rise=1 from=$&from
  let nck = floor(mean(rise_ck*(tt lt tph))*(n-1) + 0.5)
  meas tran tpad when vdiff=0 rise=$&nck
  let dpath = (tph - tpad)*1e12
  echo "path_delay_{$code}_ps = $&dpath"
end

* EDGE COUNT
* From the first ph0 edge at code 0 to the same phase after the final return to code 0.
meas tran t1 when v(ph0)=$&half rise=1 from=9.5e-9
let k = floor((hold0 + 9e-9 - t1)/2e-9)
let t2 = t1 + 2e-9*k - 0.5e-9
let edges_expected = k
let edges_counted = floor(mean(rise_ph*(tt gt (t1 - 0.5e-9))*(tt le t2))*(n-1) + 0.5)
meas tran tlast when v(ph0)=$&half rise=1 from=$&t2
let final_phase_error_ps = (tlast - t1 - 2e-9*k)*1e12
echo "edges_counted = $&edges_counted"
echo "edges_expected = $&edges_expected"
echo "final_phase_error_ps = $&final_phase_error_ps"

* RUNT PULSES
* Pulses of the delay line output under 300 ps are counted on a 10 ps grid: a pulse survives an
* erosion by 30 samples only if it is at least that long.
linearize v(ckd)
let half = 0.5*supply
let d = v(ckd) gt half
let m = length(d)
let w = 30
let eh = d[0,m-w]
let el = (1 - d[0,m-w])
let i = 1
while i < w
  let eh = eh*d[i,m-w+i]
  let el = el*(1 - d[i,m-w+i])
  let i = i + 1
end
let p = length(eh)
let dd = d[0,p-1]
let highs = mean(dd[1,p-1]*(1 - dd[0,p-2]))*(p-1)
let lows = mean(dd[0,p-2]*(1 - dd[1,p-1]))*(p-1)
let highs_kept = mean(eh[1,p-1]*(1 - eh[0,p-2]))*(p-1)
let lows_kept = mean(el[1,p-1]*(1 - el[0,p-2]))*(p-1)
let runt_pulses = floor((highs - highs_kept) + (lows - lows_kept) + 0.5)
echo "runt_pulses = $&runt_pulses"
let pulses_checked = floor(highs + 0.5)
echo "pulses_checked = $&pulses_checked"
.endc
.end
