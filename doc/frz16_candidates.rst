.. Written by python -m bide.decompose, do not edit.

The search found 400 networks. The 12 with the largest share of removed transitions at the last level are listed here, best first.

.. list-table::
   :header-rows: 1

   * - Rank
     - Cells (fnand2, fnor2, faoi21)
     - Last level (y[0] to y[3])
     - Last level, removed
     - Last level, passed
     - Share removed
     - Front gates, extra
   * - 1
     - 4, 3, 5
     - nand2, aoi21, aoi21, nand2
     - 71
     - 9
     - 88.8%
     - 69
   * - 2
     - 4, 3, 5
     - nand2, aoi21, aoi21, nand2
     - 71
     - 9
     - 88.8%
     - 69
   * - 3
     - 4, 3, 5
     - nand2, aoi21, aoi21, nand2
     - 68
     - 10
     - 87.2%
     - 93
   * - 4
     - 4, 3, 5
     - nand2, aoi21, aoi21, nand2
     - 68
     - 10
     - 87.2%
     - 93
   * - 5
     - 4, 3, 5
     - nand2, aoi21, nor2, nand2
     - 52
     - 9
     - 85.2%
     - 64
   * - 6
     - 4, 3, 5
     - nand2, aoi21, nor2, nand2
     - 52
     - 9
     - 85.2%
     - 64
   * - 7
     - 4, 3, 5
     - nand2, aoi21, nor2, nand2
     - 52
     - 9
     - 85.2%
     - 64
   * - 8
     - 4, 3, 5
     - nand2, aoi21, nor2, nand2
     - 52
     - 9
     - 85.2%
     - 64
   * - 9
     - 4, 3, 5
     - nand2, aoi21, nor2, nand2
     - 52
     - 9
     - 85.2%
     - 64
   * - 10
     - 4, 3, 5
     - nand2, aoi21, nor2, nand2
     - 52
     - 9
     - 85.2%
     - 64
   * - 11
     - 4, 3, 5
     - nand2, aoi21, nor2, nand2
     - 52
     - 9
     - 85.2%
     - 64
   * - 12
     - 4, 3, 5
     - nand2, aoi21, nor2, nand2
     - 52
     - 9
     - 85.2%
     - 64

Shares over all 400 networks: 2 at 89%, 2 at 87%, 8 at 85%, 4 at 84%, 4 at 83%, 4 at 82%, 8 at 81%, 38 at 80%, 8 at 79%, 30 at 78%, 4 at 77%, 16 at 76%, 4 at 75%, 4 at 73%, 12 at 72%, 18 at 71%, 20 at 70%, 24 at 69%, 8 at 67%, 40 at 66%, 14 at 65%, 16 at 64%, 2 at 63%, 4 at 62%, 16 at 61%, 4 at 60%, 4 at 59%, 22 at 58%, 26 at 57%, 18 at 56%, 16 at 50%.
