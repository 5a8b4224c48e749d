# Micora datasheet

Micora is a hard macro on SKY130 for the low-IF receiver of a 2.4 GHz IEEE 802.15.4 radio. It filters the quadrature mixer's I and Q outputs with a fully balanced Gm-C complex band-pass filter centred at +2 MHz with 2.4 MHz of bandwidth, and it rejects the image at -2 MHz. A master-slave PLL locks a replica oscillator to the chip's 2 MHz reference and tunes the filter with the same voltage, a 4-bit production trim removes the master-slave error that the loop cannot see, and a small block of logic (micora_ctrl) holds the trim code and reports lock.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, one domain |
| inp_i, inn_i, inp_q, inn_q | input | differential I and Q from the mixer, common mode at vcm, 1 kohm source per side |
| outp_i, outn_i, outp_q, outn_q | output | differential I and Q to the next stage, common mode at vcm |
| vcm | output | common-mode level for the mixer, 0.53 VDD, gate load only |
| ref | input | 2 MHz CMOS reference |
| en | input | high runs the loop; low resets the PFD and the logic, precharges V_TUNE and holds the master's start-up kick |
| trim3 to trim0 | input | trim code, loaded into micora_ctrl's register while en is low and held from its rising edge; code 8 is nominal and one step is 1% |
| lock | output | high once the master has run within one count of 16 edges per 16 reference cycles for two windows in a row; low when en is low or the reference stops |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Reference | 2 MHz, CMOS levels |
| Source | the mixer's outputs through 1 kohm per side |
| Load | one transconductor input and 0.5 pF per side on each output |
| Input level | up to 30 mV peak differential per tone in band (see band-edge limits below) |

## Operation

At power-up en is held low. The loop filter is precharged inside the tuning window, the PFD and micora_ctrl are held in reset, and the trim register follows the trim pins on every reference edge. When en rises the master starts from its kick, the loop locks V_TUNE, and micora_ctrl counts the master's edges over windows of 16 reference cycles. The lock pin rises after two good windows in a row, which with the master already locked is the 51st reference edge after en.

A part is trimmed once, at 27 C and 1.8 V. The tester applies positive-frequency quadrature tones at 0.5 and 3.5 MHz, compares the two output amplitudes, and searches the code by successive approximation. Every code change is followed by a pulse of en and a wait for lock, because the register loads only while en is low. The search ends by comparing its code with the next one up and keeping the one whose tones are closer to balance. The part then keeps its code over the whole temperature and supply range.

When the reference stops, the charge pump's floor keeps the master running, and micora_ctrl clears the lock pin on the tenth master edge after the reference's last edge: eight edges after the synchroniser's two. The lock pin rises again two windows after the reference returns.

## Results

RESULTS

## Curves

CURVES

## The model

MODEL

## Not covered

NOT_COVERED
