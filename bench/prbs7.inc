*-------------------------------------------------------------------------------
* prbs7.inc  PRBS7 bit levels, generated: do not edit
*-------------------------------------------------------------------------------
* made by: python3 -m yerdo pwl --bits 300 --ui 1e-9 --edge 125e-12 --start 2e-9 --out bench/prbs7.inc
* 300 bits of 1e-09 s, 1.25e-10 s edges (0-100 %), level 0.5 until 2e-09 s
vbits bits 0 pwl(
+ 0 0.5  2n 0.5  2.125n 1  9n 1  9.125n 0  15n 0
+ 15.125n 1  16n 1  16.125n 0  21n 0  21.125n 1  23n 1
+ 23.125n 0  27n 0  27.125n 1  28n 1  28.125n 0  29n 0
+ 29.125n 1  30n 1  30.125n 0  33n 0  33.125n 1  37n 1
+ 37.125n 0  39n 0  39.125n 1  40n 1  40.125n 0  43n 0
+ 43.125n 1  44n 1  44.125n 0  45n 0  45.125n 1  47n 1
+ 47.125n 0  49n 0  49.125n 1  52n 1  52.125n 0  53n 0
+ 53.125n 1  54n 1  54.125n 0  55n 0  55.125n 1  56n 1
+ 56.125n 0  58n 0  58.125n 1  63n 1  63.125n 0  64n 0
+ 64.125n 1  65n 1  65.125n 0  69n 0  69.125n 1  72n 1
+ 72.125n 0  75n 0  75.125n 1  76n 1  76.125n 0  78n 0
+ 78.125n 1  79n 1  79.125n 0  81n 0  81.125n 1  83n 1
+ 83.125n 0  84n 0  84.125n 1  86n 1  86.125n 0  87n 0
+ 87.125n 1  88n 1  88.125n 0  89n 0  89.125n 1  91n 1
+ 91.125n 0  92n 0  92.125n 1  96n 1  96.125n 0  97n 0
+ 97.125n 1  99n 1  99.125n 0  102n 0  102.125n 1  104n 1
+ 104.125n 0  105n 0  105.125n 1  106n 1  106.125n 0  108n 0
+ 108.125n 1  109n 1  109.125n 0  110n 0  110.125n 1  113n 1
+ 113.125n 0  114n 0  114.125n 1  117n 1  117.125n 0  119n 0
+ 119.125n 1  121n 1  121.125n 0  123n 0  123.125n 1  124n 1
+ 124.125n 0  125n 0  125.125n 1  126n 1  126.125n 0  127n 0
+ 127.125n 1  128n 1  128.125n 0  129n 0  129.125n 1  136n 1
+ 136.125n 0  142n 0  142.125n 1  143n 1  143.125n 0  148n 0
+ 148.125n 1  150n 1  150.125n 0  154n 0  154.125n 1  155n 1
+ 155.125n 0  156n 0  156.125n 1  157n 1  157.125n 0  160n 0
+ 160.125n 1  164n 1  164.125n 0  166n 0  166.125n 1  167n 1
+ 167.125n 0  170n 0  170.125n 1  171n 1  171.125n 0  172n 0
+ 172.125n 1  174n 1  174.125n 0  176n 0  176.125n 1  179n 1
+ 179.125n 0  180n 0  180.125n 1  181n 1  181.125n 0  182n 0
+ 182.125n 1  183n 1  183.125n 0  185n 0  185.125n 1  190n 1
+ 190.125n 0  191n 0  191.125n 1  192n 1  192.125n 0  196n 0
+ 196.125n 1  199n 1  199.125n 0  202n 0  202.125n 1  203n 1
+ 203.125n 0  205n 0  205.125n 1  206n 1  206.125n 0  208n 0
+ 208.125n 1  210n 1  210.125n 0  211n 0  211.125n 1  213n 1
+ 213.125n 0  214n 0  214.125n 1  215n 1  215.125n 0  216n 0
+ 216.125n 1  218n 1  218.125n 0  219n 0  219.125n 1  223n 1
+ 223.125n 0  224n 0  224.125n 1  226n 1  226.125n 0  229n 0
+ 229.125n 1  231n 1  231.125n 0  232n 0  232.125n 1  233n 1
+ 233.125n 0  235n 0  235.125n 1  236n 1  236.125n 0  237n 0
+ 237.125n 1  240n 1  240.125n 0  241n 0  241.125n 1  244n 1
+ 244.125n 0  246n 0  246.125n 1  248n 1  248.125n 0  250n 0
+ 250.125n 1  251n 1  251.125n 0  252n 0  252.125n 1  253n 1
+ 253.125n 0  254n 0  254.125n 1  255n 1  255.125n 0  256n 0
+ 256.125n 1  263n 1  263.125n 0  269n 0  269.125n 1  270n 1
+ 270.125n 0  275n 0  275.125n 1  277n 1  277.125n 0  281n 0
+ 281.125n 1  282n 1  282.125n 0  283n 0  283.125n 1  284n 1
+ 284.125n 0  287n 0  287.125n 1  291n 1  291.125n 0  293n 0
+ 293.125n 1  294n 1  294.125n 0  297n 0  297.125n 1  298n 1
+ 298.125n 0  299n 0  299.125n 1  301n 1  301.125n 0
+ )
