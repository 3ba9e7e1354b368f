* -----------------------------------------------------------------------------
* rx_cktree.sp   matched H-tree, farthest leaf path in transistors
* -----------------------------------------------------------------------------

* =============================================================================
* M6 route sections
* =============================================================================
.subckt rx_cktree_w25 a b vss
R1      a  b    {11.9*25*wire_scale}
Ca      a  vss  {0.18f*12.5*wire_scale}
Cb      b  vss  {0.18f*12.5*wire_scale}
.ends rx_cktree_w25

.subckt rx_cktree_w50 a b vss
X1      a  m1  vss  rx_cktree_w25
X2      m1 b   vss  rx_cktree_w25
.ends rx_cktree_w50

.subckt rx_cktree_w75 a b vss
X1      a  m1  vss  rx_cktree_w25
X2      m1 m2  vss  rx_cktree_w25
X3      m2 b   vss  rx_cktree_w25
.ends rx_cktree_w75

* =============================================================================
* Tree
* =============================================================================
.subckt rx_cktree p0 p90 p180 p270 c2 c2b t0 t90 t180 t270 tc2 tc2b vdd vss

* Only the root to farthest leaf path is built. Each branch point also carries its sibling
* branch as distributed RC into a real buffer of the same size, and that buffer drives a
* lumped load equal to its own wires plus the gates it would drive (0.05 fF a fin).
*
* Every device takes the same threshold mismatch whatever its size, and a slow edge turns
* that into delay. Repeaters therefore sit at most 75 um apart and run on SLVT, so that
* every gate sees a sharp input edge.

* p0 path
Nn_p0_root     p0_root p0 vss vss             nmos_slvt l=20n nfin=12  $ small load on the divider
Np_p0_root     p0_root p0 vdd vdd             pmos_slvt l=20n nfin=14  $ p/n for equal edges
Nn_p0_spine    p0_spine p0_root vss vss       nmos_slvt l=20n nfin=64  $ two 75 um M6 runs and two r1
Np_p0_spine    p0_spine p0_root vdd vdd       pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_p0_r1       p0_r1 p0_r1_in vss vss         nmos_slvt l=20n nfin=40  $ 75 um M6 run into r2
Np_p0_r1       p0_r1 p0_r1_in vdd vdd         pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p0_r2       p0_r2 p0_r2_in vss vss         nmos_slvt l=20n nfin=40  $ 50 um M6 run into b1
Np_p0_r2       p0_r2 p0_r2_in vdd vdd         pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p0_b1       p0_b1 p0_b1_in vss vss         nmos_slvt l=20n nfin=64  $ two 50 um M6 runs and two m3
Np_p0_b1       p0_b1 p0_b1_in vdd vdd         pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_p0_m3       p0_m3 p0_m3_in vss vss         nmos_slvt l=20n nfin=32  $ 50 um M6 run into b2
Np_p0_m3       p0_m3 p0_m3_in vdd vdd         pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p0_b2       p0_b2 p0_b2_in vss vss         nmos_slvt l=20n nfin=48  $ two 50 um M6 runs and two b3
Np_p0_b2       p0_b2 p0_b2_in vdd vdd         pmos_slvt l=20n nfin=57  $ p/n for equal edges
Nn_p0_b3       p0_b3 p0_b3_in vss vss         nmos_slvt l=20n nfin=32  $ two 25 um M6 runs and two rx_ckloc
Np_p0_b3       p0_b3 p0_b3_in vdd vdd         pmos_slvt l=20n nfin=38  $ p/n for equal edges
Xp0_w1         p0_spine p0_r1_in vss          rx_cktree_w75
Xp0_w2         p0_r1 p0_r2_in vss             rx_cktree_w75
Xp0_w3         p0_r2 p0_b1_in vss             rx_cktree_w50
Xp0_w4         p0_b1 p0_m3_in vss             rx_cktree_w50
Xp0_w5         p0_m3 p0_b2_in vss             rx_cktree_w50
Xp0_w6         p0_b2 p0_b3_in vss             rx_cktree_w50
Xp0_w7         p0_b3 t0 vss                   rx_cktree_w25

* p0 siblings
Nn_p0_s1       p0_s1 p0_s1_in vss vss         nmos_slvt l=20n nfin=40  $ as r1
Np_p0_s1       p0_s1 p0_s1_in vdd vdd         pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p0_s2       p0_s2 p0_s2_in vss vss         nmos_slvt l=20n nfin=32  $ as m3
Np_p0_s2       p0_s2 p0_s2_in vdd vdd         pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p0_s3       p0_s3 p0_s3_in vss vss         nmos_slvt l=20n nfin=32  $ as b3
Np_p0_s3       p0_s3 p0_s3_in vdd vdd         pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p0_s4       p0_s4 p0_s4_in vss vss         nmos_slvt l=20n nfin=20  $ as the rx_ckloc input
Np_p0_s4       p0_s4 p0_s4_in vdd vdd         pmos_slvt l=20n nfin=24  $ p/n for equal edges
Xp0_w8         p0_spine p0_s1_in vss          rx_cktree_w75
Xp0_w9         p0_b1 p0_s2_in vss             rx_cktree_w50
Xp0_w10        p0_b2 p0_s3_in vss             rx_cktree_w50
Xp0_w11        p0_b3 p0_s4_in vss             rx_cktree_w25
Cl_p0_s1       p0_s1 vss                      {13.5f*wire_scale + 4.40f}
Cl_p0_s2       p0_s2 vss                      {9f*wire_scale + 5.25f}
Cl_p0_s3       p0_s3 vss                      {9f*wire_scale + 4.40f}
Cl_p0_s4       p0_s4 vss                      {9.50f}

* p0 local wire
Cw_p0_root     p0_root vss                    {0.15f*wire_scale}
Cw_p0_spine    p0_spine vss                   {0.15f*wire_scale}
Cw_p0_r1_in    p0_r1_in vss                   {0.15f*wire_scale}
Cw_p0_r1       p0_r1 vss                      {0.15f*wire_scale}
Cw_p0_r2_in    p0_r2_in vss                   {0.15f*wire_scale}
Cw_p0_r2       p0_r2 vss                      {0.15f*wire_scale}
Cw_p0_b1_in    p0_b1_in vss                   {0.15f*wire_scale}
Cw_p0_b1       p0_b1 vss                      {0.15f*wire_scale}
Cw_p0_m3_in    p0_m3_in vss                   {0.15f*wire_scale}
Cw_p0_m3       p0_m3 vss                      {0.15f*wire_scale}
Cw_p0_b2_in    p0_b2_in vss                   {0.15f*wire_scale}
Cw_p0_b2       p0_b2 vss                      {0.15f*wire_scale}
Cw_p0_b3_in    p0_b3_in vss                   {0.15f*wire_scale}
Cw_p0_b3       p0_b3 vss                      {0.15f*wire_scale}
Cw_t0          t0 vss                         {0.15f*wire_scale}
Cw_p0_s1_in    p0_s1_in vss                   {0.15f*wire_scale}
Cw_p0_s1       p0_s1 vss                      {0.15f*wire_scale}
Cw_p0_s2_in    p0_s2_in vss                   {0.15f*wire_scale}
Cw_p0_s2       p0_s2 vss                      {0.15f*wire_scale}
Cw_p0_s3_in    p0_s3_in vss                   {0.15f*wire_scale}
Cw_p0_s3       p0_s3 vss                      {0.15f*wire_scale}
Cw_p0_s4_in    p0_s4_in vss                   {0.15f*wire_scale}
Cw_p0_s4       p0_s4 vss                      {0.15f*wire_scale}

* p90 path
Nn_p90_root    p90_root p90 vss vss           nmos_slvt l=20n nfin=12  $ small load on the divider
Np_p90_root    p90_root p90 vdd vdd           pmos_slvt l=20n nfin=14  $ p/n for equal edges
Nn_p90_spine   p90_spine p90_root vss vss     nmos_slvt l=20n nfin=64  $ two 75 um M6 runs and two r1
Np_p90_spine   p90_spine p90_root vdd vdd     pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_p90_r1      p90_r1 p90_r1_in vss vss       nmos_slvt l=20n nfin=40  $ 75 um M6 run into r2
Np_p90_r1      p90_r1 p90_r1_in vdd vdd       pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p90_r2      p90_r2 p90_r2_in vss vss       nmos_slvt l=20n nfin=40  $ 50 um M6 run into b1
Np_p90_r2      p90_r2 p90_r2_in vdd vdd       pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p90_b1      p90_b1 p90_b1_in vss vss       nmos_slvt l=20n nfin=64  $ two 50 um M6 runs and two m3
Np_p90_b1      p90_b1 p90_b1_in vdd vdd       pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_p90_m3      p90_m3 p90_m3_in vss vss       nmos_slvt l=20n nfin=32  $ 50 um M6 run into b2
Np_p90_m3      p90_m3 p90_m3_in vdd vdd       pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p90_b2      p90_b2 p90_b2_in vss vss       nmos_slvt l=20n nfin=48  $ two 50 um M6 runs and two b3
Np_p90_b2      p90_b2 p90_b2_in vdd vdd       pmos_slvt l=20n nfin=57  $ p/n for equal edges
Nn_p90_b3      p90_b3 p90_b3_in vss vss       nmos_slvt l=20n nfin=32  $ two 25 um M6 runs and two rx_ckloc
Np_p90_b3      p90_b3 p90_b3_in vdd vdd       pmos_slvt l=20n nfin=38  $ p/n for equal edges
Xp90_w1        p90_spine p90_r1_in vss        rx_cktree_w75
Xp90_w2        p90_r1 p90_r2_in vss           rx_cktree_w75
Xp90_w3        p90_r2 p90_b1_in vss           rx_cktree_w50
Xp90_w4        p90_b1 p90_m3_in vss           rx_cktree_w50
Xp90_w5        p90_m3 p90_b2_in vss           rx_cktree_w50
Xp90_w6        p90_b2 p90_b3_in vss           rx_cktree_w50
Xp90_w7        p90_b3 t90 vss                 rx_cktree_w25

* p90 siblings
Nn_p90_s1      p90_s1 p90_s1_in vss vss       nmos_slvt l=20n nfin=40  $ as r1
Np_p90_s1      p90_s1 p90_s1_in vdd vdd       pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p90_s2      p90_s2 p90_s2_in vss vss       nmos_slvt l=20n nfin=32  $ as m3
Np_p90_s2      p90_s2 p90_s2_in vdd vdd       pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p90_s3      p90_s3 p90_s3_in vss vss       nmos_slvt l=20n nfin=32  $ as b3
Np_p90_s3      p90_s3 p90_s3_in vdd vdd       pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p90_s4      p90_s4 p90_s4_in vss vss       nmos_slvt l=20n nfin=20  $ as the rx_ckloc input
Np_p90_s4      p90_s4 p90_s4_in vdd vdd       pmos_slvt l=20n nfin=24  $ p/n for equal edges
Xp90_w8        p90_spine p90_s1_in vss        rx_cktree_w75
Xp90_w9        p90_b1 p90_s2_in vss           rx_cktree_w50
Xp90_w10       p90_b2 p90_s3_in vss           rx_cktree_w50
Xp90_w11       p90_b3 p90_s4_in vss           rx_cktree_w25
Cl_p90_s1      p90_s1 vss                     {13.5f*wire_scale + 4.40f}
Cl_p90_s2      p90_s2 vss                     {9f*wire_scale + 5.25f}
Cl_p90_s3      p90_s3 vss                     {9f*wire_scale + 4.40f}
Cl_p90_s4      p90_s4 vss                     {9.50f}

* p90 local wire
Cw_p90_root    p90_root vss                   {0.15f*wire_scale}
Cw_p90_spine   p90_spine vss                  {0.15f*wire_scale}
Cw_p90_r1_in   p90_r1_in vss                  {0.15f*wire_scale}
Cw_p90_r1      p90_r1 vss                     {0.15f*wire_scale}
Cw_p90_r2_in   p90_r2_in vss                  {0.15f*wire_scale}
Cw_p90_r2      p90_r2 vss                     {0.15f*wire_scale}
Cw_p90_b1_in   p90_b1_in vss                  {0.15f*wire_scale}
Cw_p90_b1      p90_b1 vss                     {0.15f*wire_scale}
Cw_p90_m3_in   p90_m3_in vss                  {0.15f*wire_scale}
Cw_p90_m3      p90_m3 vss                     {0.15f*wire_scale}
Cw_p90_b2_in   p90_b2_in vss                  {0.15f*wire_scale}
Cw_p90_b2      p90_b2 vss                     {0.15f*wire_scale}
Cw_p90_b3_in   p90_b3_in vss                  {0.15f*wire_scale}
Cw_p90_b3      p90_b3 vss                     {0.15f*wire_scale}
Cw_t90         t90 vss                        {0.15f*wire_scale}
Cw_p90_s1_in   p90_s1_in vss                  {0.15f*wire_scale}
Cw_p90_s1      p90_s1 vss                     {0.15f*wire_scale}
Cw_p90_s2_in   p90_s2_in vss                  {0.15f*wire_scale}
Cw_p90_s2      p90_s2 vss                     {0.15f*wire_scale}
Cw_p90_s3_in   p90_s3_in vss                  {0.15f*wire_scale}
Cw_p90_s3      p90_s3 vss                     {0.15f*wire_scale}
Cw_p90_s4_in   p90_s4_in vss                  {0.15f*wire_scale}
Cw_p90_s4      p90_s4 vss                     {0.15f*wire_scale}

* p180 path
Nn_p180_root   p180_root p180 vss vss         nmos_slvt l=20n nfin=12  $ small load on the divider
Np_p180_root   p180_root p180 vdd vdd         pmos_slvt l=20n nfin=14  $ p/n for equal edges
Nn_p180_spine  p180_spine p180_root vss vss   nmos_slvt l=20n nfin=64  $ two 75 um M6 runs and two r1
Np_p180_spine  p180_spine p180_root vdd vdd   pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_p180_r1     p180_r1 p180_r1_in vss vss     nmos_slvt l=20n nfin=40  $ 75 um M6 run into r2
Np_p180_r1     p180_r1 p180_r1_in vdd vdd     pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p180_r2     p180_r2 p180_r2_in vss vss     nmos_slvt l=20n nfin=40  $ 50 um M6 run into b1
Np_p180_r2     p180_r2 p180_r2_in vdd vdd     pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p180_b1     p180_b1 p180_b1_in vss vss     nmos_slvt l=20n nfin=64  $ two 50 um M6 runs and two m3
Np_p180_b1     p180_b1 p180_b1_in vdd vdd     pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_p180_m3     p180_m3 p180_m3_in vss vss     nmos_slvt l=20n nfin=32  $ 50 um M6 run into b2
Np_p180_m3     p180_m3 p180_m3_in vdd vdd     pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p180_b2     p180_b2 p180_b2_in vss vss     nmos_slvt l=20n nfin=48  $ two 50 um M6 runs and two b3
Np_p180_b2     p180_b2 p180_b2_in vdd vdd     pmos_slvt l=20n nfin=57  $ p/n for equal edges
Nn_p180_b3     p180_b3 p180_b3_in vss vss     nmos_slvt l=20n nfin=32  $ two 25 um M6 runs and two rx_ckloc
Np_p180_b3     p180_b3 p180_b3_in vdd vdd     pmos_slvt l=20n nfin=38  $ p/n for equal edges
Xp180_w1       p180_spine p180_r1_in vss      rx_cktree_w75
Xp180_w2       p180_r1 p180_r2_in vss         rx_cktree_w75
Xp180_w3       p180_r2 p180_b1_in vss         rx_cktree_w50
Xp180_w4       p180_b1 p180_m3_in vss         rx_cktree_w50
Xp180_w5       p180_m3 p180_b2_in vss         rx_cktree_w50
Xp180_w6       p180_b2 p180_b3_in vss         rx_cktree_w50
Xp180_w7       p180_b3 t180 vss               rx_cktree_w25

* p180 siblings
Nn_p180_s1     p180_s1 p180_s1_in vss vss     nmos_slvt l=20n nfin=40  $ as r1
Np_p180_s1     p180_s1 p180_s1_in vdd vdd     pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p180_s2     p180_s2 p180_s2_in vss vss     nmos_slvt l=20n nfin=32  $ as m3
Np_p180_s2     p180_s2 p180_s2_in vdd vdd     pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p180_s3     p180_s3 p180_s3_in vss vss     nmos_slvt l=20n nfin=32  $ as b3
Np_p180_s3     p180_s3 p180_s3_in vdd vdd     pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p180_s4     p180_s4 p180_s4_in vss vss     nmos_slvt l=20n nfin=20  $ as the rx_ckloc input
Np_p180_s4     p180_s4 p180_s4_in vdd vdd     pmos_slvt l=20n nfin=24  $ p/n for equal edges
Xp180_w8       p180_spine p180_s1_in vss      rx_cktree_w75
Xp180_w9       p180_b1 p180_s2_in vss         rx_cktree_w50
Xp180_w10      p180_b2 p180_s3_in vss         rx_cktree_w50
Xp180_w11      p180_b3 p180_s4_in vss         rx_cktree_w25
Cl_p180_s1     p180_s1 vss                    {13.5f*wire_scale + 4.40f}
Cl_p180_s2     p180_s2 vss                    {9f*wire_scale + 5.25f}
Cl_p180_s3     p180_s3 vss                    {9f*wire_scale + 4.40f}
Cl_p180_s4     p180_s4 vss                    {9.50f}

* p180 local wire
Cw_p180_root   p180_root vss                  {0.15f*wire_scale}
Cw_p180_spine  p180_spine vss                 {0.15f*wire_scale}
Cw_p180_r1_in  p180_r1_in vss                 {0.15f*wire_scale}
Cw_p180_r1     p180_r1 vss                    {0.15f*wire_scale}
Cw_p180_r2_in  p180_r2_in vss                 {0.15f*wire_scale}
Cw_p180_r2     p180_r2 vss                    {0.15f*wire_scale}
Cw_p180_b1_in  p180_b1_in vss                 {0.15f*wire_scale}
Cw_p180_b1     p180_b1 vss                    {0.15f*wire_scale}
Cw_p180_m3_in  p180_m3_in vss                 {0.15f*wire_scale}
Cw_p180_m3     p180_m3 vss                    {0.15f*wire_scale}
Cw_p180_b2_in  p180_b2_in vss                 {0.15f*wire_scale}
Cw_p180_b2     p180_b2 vss                    {0.15f*wire_scale}
Cw_p180_b3_in  p180_b3_in vss                 {0.15f*wire_scale}
Cw_p180_b3     p180_b3 vss                    {0.15f*wire_scale}
Cw_t180        t180 vss                       {0.15f*wire_scale}
Cw_p180_s1_in  p180_s1_in vss                 {0.15f*wire_scale}
Cw_p180_s1     p180_s1 vss                    {0.15f*wire_scale}
Cw_p180_s2_in  p180_s2_in vss                 {0.15f*wire_scale}
Cw_p180_s2     p180_s2 vss                    {0.15f*wire_scale}
Cw_p180_s3_in  p180_s3_in vss                 {0.15f*wire_scale}
Cw_p180_s3     p180_s3 vss                    {0.15f*wire_scale}
Cw_p180_s4_in  p180_s4_in vss                 {0.15f*wire_scale}
Cw_p180_s4     p180_s4 vss                    {0.15f*wire_scale}

* p270 path
Nn_p270_root   p270_root p270 vss vss         nmos_slvt l=20n nfin=12  $ small load on the divider
Np_p270_root   p270_root p270 vdd vdd         pmos_slvt l=20n nfin=14  $ p/n for equal edges
Nn_p270_spine  p270_spine p270_root vss vss   nmos_slvt l=20n nfin=64  $ two 75 um M6 runs and two r1
Np_p270_spine  p270_spine p270_root vdd vdd   pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_p270_r1     p270_r1 p270_r1_in vss vss     nmos_slvt l=20n nfin=40  $ 75 um M6 run into r2
Np_p270_r1     p270_r1 p270_r1_in vdd vdd     pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p270_r2     p270_r2 p270_r2_in vss vss     nmos_slvt l=20n nfin=40  $ 50 um M6 run into b1
Np_p270_r2     p270_r2 p270_r2_in vdd vdd     pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p270_b1     p270_b1 p270_b1_in vss vss     nmos_slvt l=20n nfin=64  $ two 50 um M6 runs and two m3
Np_p270_b1     p270_b1 p270_b1_in vdd vdd     pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_p270_m3     p270_m3 p270_m3_in vss vss     nmos_slvt l=20n nfin=32  $ 50 um M6 run into b2
Np_p270_m3     p270_m3 p270_m3_in vdd vdd     pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p270_b2     p270_b2 p270_b2_in vss vss     nmos_slvt l=20n nfin=48  $ two 50 um M6 runs and two b3
Np_p270_b2     p270_b2 p270_b2_in vdd vdd     pmos_slvt l=20n nfin=57  $ p/n for equal edges
Nn_p270_b3     p270_b3 p270_b3_in vss vss     nmos_slvt l=20n nfin=32  $ two 25 um M6 runs and two rx_ckloc
Np_p270_b3     p270_b3 p270_b3_in vdd vdd     pmos_slvt l=20n nfin=38  $ p/n for equal edges
Xp270_w1       p270_spine p270_r1_in vss      rx_cktree_w75
Xp270_w2       p270_r1 p270_r2_in vss         rx_cktree_w75
Xp270_w3       p270_r2 p270_b1_in vss         rx_cktree_w50
Xp270_w4       p270_b1 p270_m3_in vss         rx_cktree_w50
Xp270_w5       p270_m3 p270_b2_in vss         rx_cktree_w50
Xp270_w6       p270_b2 p270_b3_in vss         rx_cktree_w50
Xp270_w7       p270_b3 t270 vss               rx_cktree_w25

* p270 siblings
Nn_p270_s1     p270_s1 p270_s1_in vss vss     nmos_slvt l=20n nfin=40  $ as r1
Np_p270_s1     p270_s1 p270_s1_in vdd vdd     pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_p270_s2     p270_s2 p270_s2_in vss vss     nmos_slvt l=20n nfin=32  $ as m3
Np_p270_s2     p270_s2 p270_s2_in vdd vdd     pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p270_s3     p270_s3 p270_s3_in vss vss     nmos_slvt l=20n nfin=32  $ as b3
Np_p270_s3     p270_s3 p270_s3_in vdd vdd     pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_p270_s4     p270_s4 p270_s4_in vss vss     nmos_slvt l=20n nfin=20  $ as the rx_ckloc input
Np_p270_s4     p270_s4 p270_s4_in vdd vdd     pmos_slvt l=20n nfin=24  $ p/n for equal edges
Xp270_w8       p270_spine p270_s1_in vss      rx_cktree_w75
Xp270_w9       p270_b1 p270_s2_in vss         rx_cktree_w50
Xp270_w10      p270_b2 p270_s3_in vss         rx_cktree_w50
Xp270_w11      p270_b3 p270_s4_in vss         rx_cktree_w25
Cl_p270_s1     p270_s1 vss                    {13.5f*wire_scale + 4.40f}
Cl_p270_s2     p270_s2 vss                    {9f*wire_scale + 5.25f}
Cl_p270_s3     p270_s3 vss                    {9f*wire_scale + 4.40f}
Cl_p270_s4     p270_s4 vss                    {9.50f}

* p270 local wire
Cw_p270_root   p270_root vss                  {0.15f*wire_scale}
Cw_p270_spine  p270_spine vss                 {0.15f*wire_scale}
Cw_p270_r1_in  p270_r1_in vss                 {0.15f*wire_scale}
Cw_p270_r1     p270_r1 vss                    {0.15f*wire_scale}
Cw_p270_r2_in  p270_r2_in vss                 {0.15f*wire_scale}
Cw_p270_r2     p270_r2 vss                    {0.15f*wire_scale}
Cw_p270_b1_in  p270_b1_in vss                 {0.15f*wire_scale}
Cw_p270_b1     p270_b1 vss                    {0.15f*wire_scale}
Cw_p270_m3_in  p270_m3_in vss                 {0.15f*wire_scale}
Cw_p270_m3     p270_m3 vss                    {0.15f*wire_scale}
Cw_p270_b2_in  p270_b2_in vss                 {0.15f*wire_scale}
Cw_p270_b2     p270_b2 vss                    {0.15f*wire_scale}
Cw_p270_b3_in  p270_b3_in vss                 {0.15f*wire_scale}
Cw_p270_b3     p270_b3 vss                    {0.15f*wire_scale}
Cw_t270        t270 vss                       {0.15f*wire_scale}
Cw_p270_s1_in  p270_s1_in vss                 {0.15f*wire_scale}
Cw_p270_s1     p270_s1 vss                    {0.15f*wire_scale}
Cw_p270_s2_in  p270_s2_in vss                 {0.15f*wire_scale}
Cw_p270_s2     p270_s2 vss                    {0.15f*wire_scale}
Cw_p270_s3_in  p270_s3_in vss                 {0.15f*wire_scale}
Cw_p270_s3     p270_s3 vss                    {0.15f*wire_scale}
Cw_p270_s4_in  p270_s4_in vss                 {0.15f*wire_scale}
Cw_p270_s4     p270_s4 vss                    {0.15f*wire_scale}

* c2 path
Nn_c2_root     c2_root c2 vss vss             nmos_slvt l=20n nfin=12  $ small load on the divider
Np_c2_root     c2_root c2 vdd vdd             pmos_slvt l=20n nfin=14  $ p/n for equal edges
Nn_c2_spine    c2_spine c2_root vss vss       nmos_slvt l=20n nfin=64  $ two 75 um M6 runs and two r1
Np_c2_spine    c2_spine c2_root vdd vdd       pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_c2_r1       c2_r1 c2_r1_in vss vss         nmos_slvt l=20n nfin=40  $ 75 um M6 run into r2
Np_c2_r1       c2_r1 c2_r1_in vdd vdd         pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_c2_r2       c2_r2 c2_r2_in vss vss         nmos_slvt l=20n nfin=40  $ 50 um M6 run into b1
Np_c2_r2       c2_r2 c2_r2_in vdd vdd         pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_c2_b1       c2_b1 c2_b1_in vss vss         nmos_slvt l=20n nfin=64  $ two 50 um M6 runs and two m3
Np_c2_b1       c2_b1 c2_b1_in vdd vdd         pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_c2_m3       c2_m3 c2_m3_in vss vss         nmos_slvt l=20n nfin=32  $ 50 um M6 run into b2
Np_c2_m3       c2_m3 c2_m3_in vdd vdd         pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_c2_b2       c2_b2 c2_b2_in vss vss         nmos_slvt l=20n nfin=48  $ two 50 um M6 runs and two b3
Np_c2_b2       c2_b2 c2_b2_in vdd vdd         pmos_slvt l=20n nfin=57  $ p/n for equal edges
Nn_c2_b3       c2_b3 c2_b3_in vss vss         nmos_slvt l=20n nfin=32  $ two 25 um M6 runs and two rx_ckloc
Np_c2_b3       c2_b3 c2_b3_in vdd vdd         pmos_slvt l=20n nfin=38  $ p/n for equal edges
Xc2_w1         c2_spine c2_r1_in vss          rx_cktree_w75
Xc2_w2         c2_r1 c2_r2_in vss             rx_cktree_w75
Xc2_w3         c2_r2 c2_b1_in vss             rx_cktree_w50
Xc2_w4         c2_b1 c2_m3_in vss             rx_cktree_w50
Xc2_w5         c2_m3 c2_b2_in vss             rx_cktree_w50
Xc2_w6         c2_b2 c2_b3_in vss             rx_cktree_w50
Xc2_w7         c2_b3 tc2 vss                  rx_cktree_w25

* c2 siblings
Nn_c2_s1       c2_s1 c2_s1_in vss vss         nmos_slvt l=20n nfin=40  $ as r1
Np_c2_s1       c2_s1 c2_s1_in vdd vdd         pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_c2_s2       c2_s2 c2_s2_in vss vss         nmos_slvt l=20n nfin=32  $ as m3
Np_c2_s2       c2_s2 c2_s2_in vdd vdd         pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_c2_s3       c2_s3 c2_s3_in vss vss         nmos_slvt l=20n nfin=32  $ as b3
Np_c2_s3       c2_s3 c2_s3_in vdd vdd         pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_c2_s4       c2_s4 c2_s4_in vss vss         nmos_slvt l=20n nfin=20  $ as the rx_ckloc input
Np_c2_s4       c2_s4 c2_s4_in vdd vdd         pmos_slvt l=20n nfin=24  $ p/n for equal edges
Xc2_w8         c2_spine c2_s1_in vss          rx_cktree_w75
Xc2_w9         c2_b1 c2_s2_in vss             rx_cktree_w50
Xc2_w10        c2_b2 c2_s3_in vss             rx_cktree_w50
Xc2_w11        c2_b3 c2_s4_in vss             rx_cktree_w25
Cl_c2_s1       c2_s1 vss                      {13.5f*wire_scale + 4.40f}
Cl_c2_s2       c2_s2 vss                      {9f*wire_scale + 5.25f}
Cl_c2_s3       c2_s3 vss                      {9f*wire_scale + 4.40f}
Cl_c2_s4       c2_s4 vss                      {10.40f}

* c2 local wire
Cw_c2_root     c2_root vss                    {0.15f*wire_scale}
Cw_c2_spine    c2_spine vss                   {0.15f*wire_scale}
Cw_c2_r1_in    c2_r1_in vss                   {0.15f*wire_scale}
Cw_c2_r1       c2_r1 vss                      {0.15f*wire_scale}
Cw_c2_r2_in    c2_r2_in vss                   {0.15f*wire_scale}
Cw_c2_r2       c2_r2 vss                      {0.15f*wire_scale}
Cw_c2_b1_in    c2_b1_in vss                   {0.15f*wire_scale}
Cw_c2_b1       c2_b1 vss                      {0.15f*wire_scale}
Cw_c2_m3_in    c2_m3_in vss                   {0.15f*wire_scale}
Cw_c2_m3       c2_m3 vss                      {0.15f*wire_scale}
Cw_c2_b2_in    c2_b2_in vss                   {0.15f*wire_scale}
Cw_c2_b2       c2_b2 vss                      {0.15f*wire_scale}
Cw_c2_b3_in    c2_b3_in vss                   {0.15f*wire_scale}
Cw_c2_b3       c2_b3 vss                      {0.15f*wire_scale}
Cw_tc2         tc2 vss                        {0.15f*wire_scale}
Cw_c2_s1_in    c2_s1_in vss                   {0.15f*wire_scale}
Cw_c2_s1       c2_s1 vss                      {0.15f*wire_scale}
Cw_c2_s2_in    c2_s2_in vss                   {0.15f*wire_scale}
Cw_c2_s2       c2_s2 vss                      {0.15f*wire_scale}
Cw_c2_s3_in    c2_s3_in vss                   {0.15f*wire_scale}
Cw_c2_s3       c2_s3 vss                      {0.15f*wire_scale}
Cw_c2_s4_in    c2_s4_in vss                   {0.15f*wire_scale}
Cw_c2_s4       c2_s4 vss                      {0.15f*wire_scale}

* c2b path
Nn_c2b_root    c2b_root c2b vss vss           nmos_slvt l=20n nfin=12  $ small load on the divider
Np_c2b_root    c2b_root c2b vdd vdd           pmos_slvt l=20n nfin=14  $ p/n for equal edges
Nn_c2b_spine   c2b_spine c2b_root vss vss     nmos_slvt l=20n nfin=64  $ two 75 um M6 runs and two r1
Np_c2b_spine   c2b_spine c2b_root vdd vdd     pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_c2b_r1      c2b_r1 c2b_r1_in vss vss       nmos_slvt l=20n nfin=40  $ 75 um M6 run into r2
Np_c2b_r1      c2b_r1 c2b_r1_in vdd vdd       pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_c2b_r2      c2b_r2 c2b_r2_in vss vss       nmos_slvt l=20n nfin=40  $ 50 um M6 run into b1
Np_c2b_r2      c2b_r2 c2b_r2_in vdd vdd       pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_c2b_b1      c2b_b1 c2b_b1_in vss vss       nmos_slvt l=20n nfin=64  $ two 50 um M6 runs and two m3
Np_c2b_b1      c2b_b1 c2b_b1_in vdd vdd       pmos_slvt l=20n nfin=76  $ p/n for equal edges
Nn_c2b_m3      c2b_m3 c2b_m3_in vss vss       nmos_slvt l=20n nfin=32  $ 50 um M6 run into b2
Np_c2b_m3      c2b_m3 c2b_m3_in vdd vdd       pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_c2b_b2      c2b_b2 c2b_b2_in vss vss       nmos_slvt l=20n nfin=48  $ two 50 um M6 runs and two b3
Np_c2b_b2      c2b_b2 c2b_b2_in vdd vdd       pmos_slvt l=20n nfin=57  $ p/n for equal edges
Nn_c2b_b3      c2b_b3 c2b_b3_in vss vss       nmos_slvt l=20n nfin=32  $ two 25 um M6 runs and two rx_ckloc
Np_c2b_b3      c2b_b3 c2b_b3_in vdd vdd       pmos_slvt l=20n nfin=38  $ p/n for equal edges
Xc2b_w1        c2b_spine c2b_r1_in vss        rx_cktree_w75
Xc2b_w2        c2b_r1 c2b_r2_in vss           rx_cktree_w75
Xc2b_w3        c2b_r2 c2b_b1_in vss           rx_cktree_w50
Xc2b_w4        c2b_b1 c2b_m3_in vss           rx_cktree_w50
Xc2b_w5        c2b_m3 c2b_b2_in vss           rx_cktree_w50
Xc2b_w6        c2b_b2 c2b_b3_in vss           rx_cktree_w50
Xc2b_w7        c2b_b3 tc2b vss                rx_cktree_w25

* c2b siblings
Nn_c2b_s1      c2b_s1 c2b_s1_in vss vss       nmos_slvt l=20n nfin=40  $ as r1
Np_c2b_s1      c2b_s1 c2b_s1_in vdd vdd       pmos_slvt l=20n nfin=48  $ p/n for equal edges
Nn_c2b_s2      c2b_s2 c2b_s2_in vss vss       nmos_slvt l=20n nfin=32  $ as m3
Np_c2b_s2      c2b_s2 c2b_s2_in vdd vdd       pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_c2b_s3      c2b_s3 c2b_s3_in vss vss       nmos_slvt l=20n nfin=32  $ as b3
Np_c2b_s3      c2b_s3 c2b_s3_in vdd vdd       pmos_slvt l=20n nfin=38  $ p/n for equal edges
Nn_c2b_s4      c2b_s4 c2b_s4_in vss vss       nmos_slvt l=20n nfin=20  $ as the rx_ckloc input
Np_c2b_s4      c2b_s4 c2b_s4_in vdd vdd       pmos_slvt l=20n nfin=24  $ p/n for equal edges
Xc2b_w8        c2b_spine c2b_s1_in vss        rx_cktree_w75
Xc2b_w9        c2b_b1 c2b_s2_in vss           rx_cktree_w50
Xc2b_w10       c2b_b2 c2b_s3_in vss           rx_cktree_w50
Xc2b_w11       c2b_b3 c2b_s4_in vss           rx_cktree_w25
Cl_c2b_s1      c2b_s1 vss                     {13.5f*wire_scale + 4.40f}
Cl_c2b_s2      c2b_s2 vss                     {9f*wire_scale + 5.25f}
Cl_c2b_s3      c2b_s3 vss                     {9f*wire_scale + 4.40f}
Cl_c2b_s4      c2b_s4 vss                     {10.40f}

* c2b local wire
Cw_c2b_root    c2b_root vss                   {0.15f*wire_scale}
Cw_c2b_spine   c2b_spine vss                  {0.15f*wire_scale}
Cw_c2b_r1_in   c2b_r1_in vss                  {0.15f*wire_scale}
Cw_c2b_r1      c2b_r1 vss                     {0.15f*wire_scale}
Cw_c2b_r2_in   c2b_r2_in vss                  {0.15f*wire_scale}
Cw_c2b_r2      c2b_r2 vss                     {0.15f*wire_scale}
Cw_c2b_b1_in   c2b_b1_in vss                  {0.15f*wire_scale}
Cw_c2b_b1      c2b_b1 vss                     {0.15f*wire_scale}
Cw_c2b_m3_in   c2b_m3_in vss                  {0.15f*wire_scale}
Cw_c2b_m3      c2b_m3 vss                     {0.15f*wire_scale}
Cw_c2b_b2_in   c2b_b2_in vss                  {0.15f*wire_scale}
Cw_c2b_b2      c2b_b2 vss                     {0.15f*wire_scale}
Cw_c2b_b3_in   c2b_b3_in vss                  {0.15f*wire_scale}
Cw_c2b_b3      c2b_b3 vss                     {0.15f*wire_scale}
Cw_tc2b        tc2b vss                       {0.15f*wire_scale}
Cw_c2b_s1_in   c2b_s1_in vss                  {0.15f*wire_scale}
Cw_c2b_s1      c2b_s1 vss                     {0.15f*wire_scale}
Cw_c2b_s2_in   c2b_s2_in vss                  {0.15f*wire_scale}
Cw_c2b_s2      c2b_s2 vss                     {0.15f*wire_scale}
Cw_c2b_s3_in   c2b_s3_in vss                  {0.15f*wire_scale}
Cw_c2b_s3      c2b_s3 vss                     {0.15f*wire_scale}
Cw_c2b_s4_in   c2b_s4_in vss                  {0.15f*wire_scale}
Cw_c2b_s4      c2b_s4 vss                     {0.15f*wire_scale}

.ends rx_cktree
